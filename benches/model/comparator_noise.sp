Comparator noise of the sample for the model

* The sparse solver is selected because KLU breaks .noise.
.options sparse

* noise bandwidth 1 / (2 tint), from the integration time that the offset deck
* measures (benches/model/comparator.sp), set by the model bench
.param tint=150p
.csparam fnbw={1/(2*tint)}
.param vcm=0.5

VSS vss 0 0

* Noise copy in its integration phase, on its own supply. CLKB is held high, and
* 1 MH chokes hold the pair drains at 0.8 VDD and the outputs at VDD for the
* operating point, so that the pair is saturated as it is while it integrates.
* The 1 kohm feeds are noiseless because the held top plate has no resistor.
VDDZ vddz 0 {vdd}
VCLKZ clkz 0 {vdd}
VINPZ inpz 0 {vcm}
VINNZ innz 0 {vcm}
RINPZ inpz heldpz 1k noisy=0
RINNZ innz heldnz 1k noisy=0
XCTPZ heldpz vss cap_cmim w=13u l=13u
XCTNZ heldnz vss cap_cmim w=13u l=13u
VNZ heldpz toppz 0 ac 1
XNZ toppz heldnz clkz vddz vss decpz decnz decrpz decrnz vddz vss comparator
VHOLDD holdd 0 {0.8*vdd}
VHOLDL holdl 0 {vdd}
LDP xnz.dp holdd 1e6
LDN xnz.dn holdd 1e6
LLP xnz.lp holdl 1e6
LLN xnz.ln holdl 1e6
CDRPZ decrpz 0 20f
CDRNZ decrnz 0 20f
CDPZ decpz 0 10f
CDNZ decnz 0 10f

.control
set num_threads=1
noise v(xnz.dp, xnz.dn) VNZ dec 20 1e3 $&fnbw
let noise_uv = inoise_total * 1e6
echo "noise_uv = $&noise_uv"
* CPU time of the analyses, for the simulation budget
rusage time
.endc
.end

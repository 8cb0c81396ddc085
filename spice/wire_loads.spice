* Estimated wire loads

* Inter-block nets outside the drawn sampling core. Each uses the kit's
* cparasitic element so that its value follows the cap corner.

* top plate, from the core's edge to the comparator
.subckt wire_top NET VSS
XC NET VSS cparasitic c=2f
.ends wire_top

* bottom plate bus, from cdac_switch to the core's edge
.subckt wire_bottom NET VSS
XC NET VSS cparasitic c=2f
.ends wire_bottom

* comparator decisions to cdac_switch
.subckt wire_decision NET VSS
XC NET VSS cparasitic c=5f
.ends wire_decision

* reference and common-mode lines along the switch row
.subckt wire_reference NET VSS
XC NET VSS cparasitic c=10f
.ends wire_reference

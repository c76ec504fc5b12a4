* Reached from section tt of top.lib
.include "deeper/second.spice"
.lib unused
.include absent_as_well.spice
.endl unused
.model case_first nmos level=1

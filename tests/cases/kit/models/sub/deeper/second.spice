* Reached from both sub/first.spice and section shared of top.lib
.model case_second pmos level=1

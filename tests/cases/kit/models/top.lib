* Model library for the kit reader tests
.lib tt
.param corner_factor=1
.include 'sub/first.spice'
.LIB "top.lib" shared
.endl tt

.lib ff
.include sub/absent.spice
.endl ff

.lib shared
.Inc sub/deeper/second.spice
.endl shared

* a model library of two sections, for the deck's tests
.lib tt
.param corner_factor=1
* a comment inside a section
.include parts/fet_tt.spice
.endl tt

.lib ss
.param corner_factor=2
.include "parts/fet_ss.spice"
.endl ss

.lib broken
.option scale=1e-6
.endl broken

.lib open
.param corner_factor=3

* vicorner mismatch tests: a model library with two sections, in the kit's layout
.lib tt
.param MC_MM_SWITCH=0
.param mismatch_factor=1
.include global.spice
.include fet.spice
.include special_nfet.spice
.include special_nfet_mismatch.spice
.endl tt

.lib cut
.param MC_MM_SWITCH=0
.param mismatch_factor=1
.include global.spice
.include fet.spice
.include special_nfet.spice
.include special_nfet_mismatch_without_vth0.spice
.endl cut

.lib lost
.include global.spice
.include nothere.spice
.endl lost

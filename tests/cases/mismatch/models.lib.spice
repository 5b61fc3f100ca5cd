* vicorner mismatch tests: a model library with two sections, in the kit's layout
.lib tt
.param MC_MM_SWITCH=0
.param mismatch_factor=1
.include ../../fixtures/mismatch/global.spice
.include ../../fixtures/mismatch/fet.spice
.include ../../fixtures/mismatch/special_nfet.spice
.include ../../fixtures/mismatch/special_nfet_mismatch.spice
.endl tt

.lib cut
.param MC_MM_SWITCH=0
.param mismatch_factor=1
.include ../../fixtures/mismatch/global.spice
.include ../../fixtures/mismatch/fet.spice
.include ../../fixtures/mismatch/special_nfet.spice
.include ../../fixtures/mismatch/special_nfet_mismatch_without_vth0.spice
.endl cut

.lib lost
.include ../../fixtures/mismatch/global.spice
.include nothere.spice
.endl lost

* ============================================================================
* corners.lib  FET, resistor and capacitor corners for the ring
* ============================================================================

* The kit's combined library pairs every FET corner with nominal resistors and
* capacitors, so the sign-off pairs are composed here from its continuous files.

* ----------------------------------------------------------------------------
* tt  typical FETs, nominal resistors and capacitors
* ----------------------------------------------------------------------------
.lib tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1

.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice

.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice
.endl tt

* ----------------------------------------------------------------------------
* ss_high  slow FETs, high resistors and capacitors
* ----------------------------------------------------------------------------
.lib ss_high
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1

.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice

.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice
.endl ss_high

* ----------------------------------------------------------------------------
* ff_low  fast FETs, low resistors and capacitors
* ----------------------------------------------------------------------------
.lib ff_low
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1

.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_ff.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_low.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_low.spice

.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice
.endl ff_low

* ============================================================================
* thule_null.spice        analog top: core, DAC, comparator, bias tree
* ============================================================================

.include ../build/xschem/tia_ota.spice
.include ../build/xschem/tia_cmfb.spice
.include ../build/xschem/tia_dac.spice
.include ../build/xschem/tia_comparator.spice
.include ../build/xschem/tia_bias.spice
.include tia_core.spice
.include wire_loads.spice

* ----------------------------------------------------------------------------
* Blocks, with the OTA outputs op_p/op_m apart from outp/outm
* ----------------------------------------------------------------------------

.subckt thule_null_blocks vdd vss inp inm outp outm op_p op_m vcm ibias en
+ code6 code5 code4 code3 code2 code1 code0 done clk cmp_en cmp
xcore  vdd vss inp inm op_p op_m outp outm vcm ib_ota ib_cmfb en tia_core
xdac   vdd vss inp inm code6 code5 code4 code3 code2 code1 code0 ib_dac en done tia_dac
xcmp   vdd vss outp outm clk cmp_en cmp tia_comparator
xbias  vdd vss ibias en ib_ota ib_cmfb ib_dac tia_bias
xwires vss inp inm outp outm ib_ota ib_cmfb ib_dac thule_null_wires
.ends

* ----------------------------------------------------------------------------
* Analog top: both loops closed
* ----------------------------------------------------------------------------

.subckt thule_null vdd vss inp inm outp outm vcm ibias en
+ code6 code5 code4 code3 code2 code1 code0 done clk cmp_en cmp
xblocks vdd vss inp inm outp outm outp outm vcm ibias en
+ code6 code5 code4 code3 code2 code1 code0 done clk cmp_en cmp thule_null_blocks
.ends

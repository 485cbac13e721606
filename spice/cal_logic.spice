* ============================================================================
* cal_logic.spice         SAR state machine in d_cosim, with bridges
* ============================================================================

.subckt cal_logic vdd vss clk rst_n en cmp track code6 code5 code4 code3 code2 code1 code0 cmp_en done

* ----------------------------------------------------------------------------
* Inputs, one threshold at vdd/2
* ----------------------------------------------------------------------------

ainputs [%vd(track vss) %vd(cmp vss) %vd(en vss) %vd(rst_n vss) %vd(clk vss)]
+       [digital_track digital_cmp digital_en digital_rst_n digital_clk] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2}

* ----------------------------------------------------------------------------
* State machine
* ----------------------------------------------------------------------------

* The first node of each bracket is the most significant bit of the
* wrapper's vector. signoff puts the project's root in place of $ROOT.
acal [digital_track digital_cmp digital_en digital_rst_n digital_clk]
+    [digital_done digital_cmp_en digital_code6 digital_code5 digital_code4
+     digital_code3 digital_code2 digital_code1 digital_code0] cal_model
.model cal_model d_cosim simulation="$ROOT/build/cosim/thule_null_cal_cosim.so"

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------

* A dac_bridge drives 1.0 V for a one unless out_high is given.
aoutputs [digital_done digital_cmp_en digital_code6 digital_code5 digital_code4
+         digital_code3 digital_code2 digital_code1 digital_code0]
+        [%vd(done_bridge vss) %vd(cmp_en_bridge vss) %vd(code6_bridge vss) %vd(code5_bridge vss)
+         %vd(code4_bridge vss) %vd(code3_bridge vss) %vd(code2_bridge vss)
+         %vd(code1_bridge vss) %vd(code0_bridge vss)] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

xbuffer_done   done_bridge   vss vss vdd vdd done   sky130_fd_sc_hd__buf_2
xbuffer_cmp_en cmp_en_bridge vss vss vdd vdd cmp_en sky130_fd_sc_hd__buf_2
xbuffer_code6  code6_bridge  vss vss vdd vdd code6  sky130_fd_sc_hd__buf_2
xbuffer_code5  code5_bridge  vss vss vdd vdd code5  sky130_fd_sc_hd__buf_2
xbuffer_code4  code4_bridge  vss vss vdd vdd code4  sky130_fd_sc_hd__buf_2
xbuffer_code3  code3_bridge  vss vss vdd vdd code3  sky130_fd_sc_hd__buf_2
xbuffer_code2  code2_bridge  vss vss vdd vdd code2  sky130_fd_sc_hd__buf_2
xbuffer_code1  code1_bridge  vss vss vdd vdd code1  sky130_fd_sc_hd__buf_2
xbuffer_code0  code0_bridge  vss vss vdd vdd code0  sky130_fd_sc_hd__buf_2

.ends

* ============================================================================
* tia_core.spice          TIA core: OTA, CMFB and feedback network
* ============================================================================

* ----------------------------------------------------------------------------
* Feedback network
* ----------------------------------------------------------------------------

.subckt tia_feedback vss inp inm outp outm

* Resistors
* Each Rf is four 5 kOhm segments (head resistance included), so the layout
* can interleave the segments of both sides.
xrfp1  outm  rfp1  vss  sky130_fd_pr__res_high_po_1p41  l=20.62 mult=1
xrfp2  rfp1  rfp2  vss  sky130_fd_pr__res_high_po_1p41  l=20.62 mult=1
xrfp3  rfp2  rfp3  vss  sky130_fd_pr__res_high_po_1p41  l=20.62 mult=1
xrfp4  rfp3  inp   vss  sky130_fd_pr__res_high_po_1p41  l=20.62 mult=1
xrfm1  outp  rfm1  vss  sky130_fd_pr__res_high_po_1p41  l=20.62 mult=1
xrfm2  rfm1  rfm2  vss  sky130_fd_pr__res_high_po_1p41  l=20.62 mult=1
xrfm3  rfm2  rfm3  vss  sky130_fd_pr__res_high_po_1p41  l=20.62 mult=1
xrfm4  rfm3  inm   vss  sky130_fd_pr__res_high_po_1p41  l=20.62 mult=1

* Capacitors
* 1.2 pF puts the Rf Cf pole near 6.6 MHz. The bottom plate (c1) faces the
* output, which is driven, rather than the virtual ground.
xcfp   inp   outm  sky130_fd_pr__cap_mim_m3_1  w=24.4 l=24.4 mf=1
xcfm   inm   outp  sky130_fd_pr__cap_mim_m3_1  w=24.4 l=24.4 mf=1

.ends

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------

.subckt tia_core vdd vss inp inm op_p op_m outp outm vcm ib_ota ib_cmfb en
xota       vdd vss inp inm op_p op_m cmc ib_ota en tia_ota
xcmfb      vdd vss outp outm vcm cmc ib_cmfb      tia_cmfb
xfeedback  vss inp inm outp outm                  tia_feedback
.ends

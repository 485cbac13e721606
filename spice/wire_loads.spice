* ============================================================================
* wire_loads.spice        estimated wire loads of the schematic top
* ============================================================================

* Ideal capacitors stand for routing between the blocks, which is not drawn
* yet. They sit in one subcircuit, so one line of thule_null_blocks removes
* them once the top is drawn and extracted, and no LVS deck ever sees them.
* Every net below runs between blocks. The wiring inside the four drawn
* blocks comes from their extraction.

.subckt thule_null_wires vss inp inm outp outm ib_ota ib_cmfb ib_dac
* virtual grounds between the core, the DAC and the mixer
cinp    inp     vss  60f
cinm    inm     vss  60f
* outputs to the comparator and the next filter
coutp   outp    vss  80f
coutm   outm    vss  80f
* bias lines from the mirror tree
cbota   ib_ota  vss  30f
cbcmfb  ib_cmfb vss  30f
cbdac   ib_dac  vss  30f
.ends

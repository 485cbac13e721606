tia_comparator decision time at +1 mV and -1 mV, comparator alone
* ============================================================================
* cmp_block.sp            comparator decision time at +1 mV and -1 mV
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../build/xschem/tia_comparator.spice

* ----------------------------------------------------------------------------
* Supplies, clock and enable
* ----------------------------------------------------------------------------

vsupply vdd 0 {vdd}
vground vss 0 0

* 4 MHz with 1 ns edges, rising through half supply at 100.5 ns + k x 250 ns
vclock  clock_source 0 pulse(0 {vdd} 100n 1n 1n 124n 250n)
rclock  clock_source clk 50
venable enable_source 0 {vdd}
renable enable_source cmp_en 50

* ----------------------------------------------------------------------------
* Inputs: 0.9 V common mode through 10 kOhm and 2 pF a side
* ----------------------------------------------------------------------------

* -1 mV for three decisions, +1 mV for the fourth and -1 mV for the fifth.
* Each step comes 30 ns after a rising edge, which leaves 11 time constants
* of settling before the next one.
vcommon common 0 0.9
vdiff   diff 0 pwl(0 -1m 630n -1m 631n 1m 880n 1m 881n -1m)
esplitp source_p common diff 0 0.5
esplitm source_m common diff 0 -0.5
rinp    source_p outp 10k
rinm    source_m outm 10k
cinp    outp 0 2p
cinm    outm 0 2p

xdut    vdd vss outp outm clk cmp_en cmp tia_comparator

* ----------------------------------------------------------------------------
* Run and measures
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(vdd) v(clk) v(cmp)
tran 0.05n 1.35u

let half   = v(vdd)[0] / 2
let failed = 0

* cmp must be low before the +1 mV edge, high before the -1 mV edge and low
* after it, so that each timed crossing is a new decision.
let low_before  = 1e30
let high_between = 1e30
let low_after   = 1e30
let rise        = 1e30
let fall        = 1e30
meas tran low_before   find v(cmp) at=840n
meas tran high_between find v(cmp) at=1090n
meas tran low_after    find v(cmp) at=1340n
meas tran rise trig v(clk) val=$&half rise=1 td=840n  targ v(cmp) val=$&half rise=1 td=840n
meas tran fall trig v(clk) val=$&half rise=1 td=1090n targ v(cmp) val=$&half fall=1 td=1090n

foreach value $&low_before $&high_between $&low_after $&rise $&fall
  if $value > 1e29
    let failed = failed + 1
  end
end

if failed > 0
  echo "error: $&failed measures found no point"
else
  if low_before > half or high_between < half or low_after > half
    echo "error: wrong decision, cmp at $&low_before, $&high_between and $&low_after V"
  else
    let rise_ns = rise * 1e9
    let fall_ns = fall * 1e9
    echo "decision_ns = $&rise_ns"
    echo "decision_ns = $&fall_ns"
  end
end
.endc

.end

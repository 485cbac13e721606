thule-null bias tree alone, output currents into held pins
* ============================================================================
* bias_block.sp           tia_bias output error at 0.4 and 1.1 V
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../build/xschem/tia_bias.spice

* ----------------------------------------------------------------------------
* Supply, reference and enable
* ----------------------------------------------------------------------------

vdd   vdd     0      {vdd}
iref  0       ibias  10u
ven   en_src  0      pwl(0 0 0.2u 0 0.201u {vdd})
ren   en_src  en     50

* ----------------------------------------------------------------------------
* Tree with every output held, 0.4 V and then 1.1 V
* ----------------------------------------------------------------------------

xdut   vdd 0 ibias en ib_ota ib_cmfb ib_dac tia_bias
vota   ib_ota   0  pwl(0 0.4 3u 0.4 3.05u 1.1)
vcmfb  ib_cmfb  0  pwl(0 0.4 3u 0.4 3.05u 1.1)
vdac   ib_dac   0  pwl(0 0.4 3u 0.4 3.05u 1.1)

.control
set num_threads=1
save i(vota) i(vcmfb) i(vdac)
tran 5n 6u

* ----------------------------------------------------------------------------
* Output error, each pin at each level
* ----------------------------------------------------------------------------

* A pin's current enters its source at the positive node, so i(v...) is the
* current that the tree delivers. An average whose window leaves the run
* comes back as exactly 0 rather than failing, so 0 counts as no point.
foreach out ota cmfb dac
  foreach level 0.4 1.1
    let m_current = 1e30
    if $level = 0.4
      meas tran m_current avg i(v$out) from=2.6u to=2.9u
    else
      meas tran m_current avg i(v$out) from=5.6u to=5.9u
    end
    if m_current > 1e29 | m_current = 0
      echo "error: ib_$out at $level V, the average found no point"
    else
      let error_pct = 100 * (m_current / 10e-6 - 1)
      echo "ib_$out held at $level V"
      echo "output_error_pct = $&error_pct"
    end
  end
end
.endc
.end

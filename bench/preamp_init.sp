* preamplifier release from init after power-up, at every gain setting
.include $ROOT/spice/preamp.spice
.param gsel1=0 gsel0=0 isel=0 step=0
.option abstol=1e-15 gmin=1e-18
.include $ROOT/bench/preamp_fixture.inc

* SIGNAL
* init falls from 2 ms to 2.01 ms. The sensor source steps as it ends, so the
* first output change after the release is a 50 mV differential step at every
* gain setting, answered by the init-low loop with the release's own charge
* on top.
Vsig sig 0 dc 0 pwl(0 0 2.01m 0 2.011m {step})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(init)

foreach ratio 100 50 20
  if $ratio = 100
    alterparam gsel1=0
    alterparam gsel0=0
    alterparam step=0.5m
  end
  if $ratio = 50
    alterparam gsel1=0
    alterparam gsel0=1
    alterparam step=1m
  end
  if $ratio = 20
    alterparam gsel1=1
    alterparam gsel0=0
    alterparam step=2.5m
  end
  reset
  tran 1u 2.8m 0 2u uic
  let vout = v(outp) - v(outn)
  let vcm_out = (v(outp) + v(outn)) / 2
  wrdata preamp_init_{$ratio}.txt vout vcm_out v(init)
end
.endc
.end

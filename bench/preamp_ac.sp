* preamp gain at 40 Hz and high-pass corner at every gain setting, from transients
.include $ROOT/spice/preamp.spice
.param gsel1=0 gsel0=0 isel=0 tone=0 step=0
.option abstol=1e-15 gmin=1e-18 trtol=1
.include $ROOT/bench/preamp_fixture.inc

* SIGNAL
* Each setting runs twice from power-up: a 40 Hz tone from 20 ms for the gain,
* then a step at 20 ms for the corner. The amplitudes keep every leg within
* 25 mV, where its current is linear to 2%.
Vsig sig step_node sin(0 {tone} 40 20m)
Vstep step_node 0 pwl(0 0 20m 0 20.01m {step})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ina) v(inb) v(outp) v(outn)

foreach ratio 100 50 20
  if $ratio = 100
    alterparam gsel1=0
    alterparam gsel0=0
    alterparam tone=0.5m
    alterparam step=0.2m
  end
  if $ratio = 50
    alterparam gsel1=0
    alterparam gsel0=1
    alterparam tone=1m
    alterparam step=0.4m
  end
  if $ratio = 20
    alterparam gsel1=1
    alterparam gsel0=0
    alterparam tone=2.5m
    alterparam step=1m
  end

  alterparam step=0
  reset
  tran 50u 0.12 0 50u uic
  let vin = v(ina) - v(inb)
  let vout = v(outp) - v(outn)
  wrdata preamp_ac_tone_{$ratio}.txt vin vout

  if $ratio = 100
    alterparam step=0.2m
  end
  if $ratio = 50
    alterparam step=0.4m
  end
  if $ratio = 20
    alterparam step=1m
  end
  alterparam tone=0
  reset
  tran 0.5m 0.72 0 0.5m uic
  let vin = v(ina) - v(inb)
  let vout = v(outp) - v(outn)
  wrdata preamp_ac_step_{$ratio}.txt vin vout
end
.endc
.end

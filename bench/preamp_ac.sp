* preamp gain at 40 Hz and high-pass corner at every gain setting
.include $ROOT/spice/preamp.spice
.param gsel1=0 gsel0=0 isel=0
.option abstol=1e-15 gmin=1e-18
.include $ROOT/bench/preamp_fixture.inc
.include $ROOT/bench/preamp_op_aid.inc                 ; over 6e16 Ohm at 0.01 Hz, the lowest frequency here
Vsig sig 0 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* MISMATCH DRAW
* Every analysis runs on a copy sourced again, so two devices' draws of the
* circuit as loaded are kept here for the post to compare. Both sit outside
* the core, whose devices the extracted netlist renumbers.
let run_pair = @n.xpre.xp7a.nsg13_hv_pmos[delvto]
let run_sink = @n.xpre.xn3a.nsg13_hv_nmos[delvto]
shell python3 $ROOT/bench/preamp_loop.py circuit run.sp preamp_ac_circuit.sp

foreach ratio 100 50 20
  set g1 = 0
  set g0 = 0
  if $ratio = 50
    set g0 = 1
  end
  if $ratio = 20
    set g1 = 1
  end

  * START FROM POWER-UP
  * The power-up stops before init falls at 2 ms, and the operating point is
  * found with init low from there. Run through the init edge, two of eight
  * mismatch samples stopped with timestep too small at xbias.sense. The logic
  * nodes that init set are left without a start, because held at their init
  * levels they collapsed the slow operating point.
  source preamp_ac_circuit.sp
  alterparam gsel1=$g1
  alterparam gsel0=$g0
  reset
  * The power-up runs at a current tolerance of 1e-14 A and only gives the
  * start. At 1e-15 A the 34 and 26 dB power-ups ran past 30 minutes once CA
  * became 100 kit units, each with its own 55 mOhm series resistor on the
  * summing node. The circuit sourced again for the op keeps 1e-15 A.
  option abstol=1e-14
  tran 2u 1.9m 0 10u uic
  wrnodev preamp_ac_{$ratio}_nodes.txt
  shell python3 $ROOT/bench/preamp_loop.py start_free preamp_ac_circuit.sp preamp_ac_{$ratio}_nodes.txt preamp_ac_{$ratio}_start.sp
  source preamp_ac_{$ratio}_start.sp
  alterparam gsel1=$g1
  alterparam gsel0=$g0
  reset

  * OPERATING POINT CHECK
  op
  let outcm = (v(outp) + v(outn)) / 2
  wrdata preamp_ac_{$ratio}_op.txt outcm
  let start_pair = @n.xpre.xp7a.nsg13_hv_pmos[delvto]
  let start_sink = @n.xpre.xn3a.nsg13_hv_nmos[delvto]
  print const.run_pair start_pair const.run_sink start_sink > preamp_ac_{$ratio}_draw.txt

  * GAIN AND CORNER
  ac lin 1 40 40
  let vin = v(ina) - v(inb)
  let vout = v(outp) - v(outn)
  wrdata preamp_ac_{$ratio}_40.txt vin vout
  ac dec 20 0.01 1k
  let vin = v(ina) - v(inb)
  let vout = v(outp) - v(outn)
  wrdata preamp_ac_{$ratio}.txt vin vout
end
.endc
.end

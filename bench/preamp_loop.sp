* preamplifier differential loop gain at every gain setting, init low and high
.include $ROOT/spice/preamp.spice
.param gsel1=0 gsel0=0 isel=0
.option abstol=1e-15 gmin=1e-18
.include $ROOT/bench/preamp_fixture.inc
.include $ROOT/bench/preamp_op_aid.inc
Vsig sig 0 dc 0

* The loop is broken inside the preamp, between the OTA outputs and the
* preamp_core's outp and outn pins: the OTA keeps its Miller and CMFB networks
* and the sampling load, the far side holds CB, the legs and the summing nodes
* with CA. The probes are driven in antiphase, so each half sees one unit of
* differential injection and the CMFB stays closed.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
shell python3 $ROOT/bench/preamp_loop.py circuit run.sp preamp_loop_circuit.sp
shell python3 $ROOT/bench/preamp_loop.py split differential run.sp preamp_loop_split.sp

foreach init 0 1
  foreach setting 100 50 20
    set g1 = 0
    set g0 = 0
    if $setting = 50
      set g0 = 1
    end
    if $setting = 20
      set g1 = 1
    end

    * START FROM POWER-UP
    * init is high from the supply ramp to 2 ms and then takes its setting.
    * For init low the power-up runs to 2.5 ms, through the init edge, because
    * at slow and 40 dB the probed circuit found no operating point from the
    * state before the edge (preamp_ac stops before it). It runs on the
    * circuit without probes,
    * because with the probes' branches in the matrix the step fell to tens of
    * ns once the circuit had settled (gain 100 at tt, 1.2 ms took 170 s).
    * With init high the operating point of the probed circuit failed from that
    * start at every setting, and converges at some settings only from a
    * 400 us power-up of the probed circuit itself.
    if $init = 0
      source preamp_loop_circuit.sp
    else
      source preamp_loop_split.sp
    end
    alterparam gsel1=$g1
    alterparam gsel0=$g0
    alterparam isel=$init
    reset
    if $init = 0
      option abstol=1e-14
      tran 2u 2.5m 0 10u uic
    else
      option abstol=1e-14
      tran 2u 400u 0 5u uic
    end
    wrnodev preamp_loop_{$setting}_{$init}_nodes.txt
    shell python3 $ROOT/bench/preamp_loop.py start_split preamp_loop_split.sp preamp_loop_{$setting}_{$init}_nodes.txt preamp_loop_{$setting}_{$init}_start.sp
    source preamp_loop_{$setting}_{$init}_start.sp
    alterparam gsel1=$g1
    alterparam gsel0=$g0
    alterparam isel=$init
    reset

    * OPERATING POINT CHECK
    * A failed operating point still lets the AC run, so the post checks the
    * output common mode
    op
    let outcm = (v(outp) + v(outn)) / 2
    wrdata preamp_loop_{$setting}_{$init}_op.txt outcm

    alter v.xpre.vloop_p acmag=1
    alter v.xpre.vloop_n acmag=1
    alter v.xpre.vloop_n acphase=180
    ac dec 20 1 1g
    let v1 = (v(xpre.loop_p) - v(xpre.loop_n)) / 2
    let i1 = (i(v.xpre.vloop_p) - i(v.xpre.vloop_n)) / 2
    wrdata preamp_loop_{$setting}_{$init}_v.txt v1 i1
    alter v.xpre.vloop_p acmag=0
    alter v.xpre.vloop_n acmag=0
    alter i.xpre.iloop_p acmag=1
    alter i.xpre.iloop_n acmag=1
    alter i.xpre.iloop_n acphase=180
    ac dec 20 1 1g
    let v2 = (v(xpre.loop_p) - v(xpre.loop_n)) / 2
    let i2 = (i(v.xpre.vloop_p) - i(v.xpre.vloop_n)) / 2
    wrdata preamp_loop_{$setting}_{$init}_i.txt v2 i2
  end
end
.endc
.end

* DC current through each summing node's legs at every gain setting
.include $ROOT/spice/preamp.spice
.param gsel1=0 gsel0=0 isel=0
.option abstol=1e-15 gmin=1e-18
.include $ROOT/bench/preamp_fixture.inc
.param init_end=0.3m init_edge=100n
Vsig sig 0 dc 0

* DC PATHS
* Without a DC path beside the legs the operating point does not converge,
* even from the power-up's node voltages. Each summing node gets one to its
* unit-1 plate through 1e18 H, and the current in it is the current that the
* legs must carry in its place: the leakage of the summing node and of the
* legs' own inner nodes, at a summing node within a millivolt of its working
* level. The operating-point aid's gshunt stays out, because it would add about
* 2 fA a node.
Lop_a xpre.xcore.sa xpre.xcore.pa1 1e18
Lop_b xpre.xcore.sb xpre.xcore.pb1 1e18

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach setting 40 34 26
  set g1 = 0
  set g0 = 0
  if $setting = 34
    set g0 = 1
  end
  if $setting = 26
    set g1 = 1
  end
  alterparam gsel1=$g1
  alterparam gsel0=$g0
  reset

  * START FROM POWER-UP
  tran 2u 400u 0 5u uic
  wrnodev leg_leakage_nodes.txt
  shell python3 $ROOT/bench/leg_leakage.py start run.sp leg_leakage_nodes.txt leg_leakage_start.sp
  source leg_leakage_start.sp
  alterparam gsel1=$g1
  alterparam gsel0=$g0
  reset

  op
  let leak_a = i(lop_a)
  let leak_b = i(lop_b)
  let outcm = (v(outp) + v(outn)) / 2
  wrdata leg_leakage_{$setting}.txt leak_a leak_b outcm
end
.endc
.end

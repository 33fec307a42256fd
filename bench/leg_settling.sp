* leg bias and inner leg nodes when the count window opens, after init falls at 0.4 ms as in the channel bench
.include $ROOT/spice/preamp.spice
.param gsel1=0 gsel0=0 isel=0
.option abstol=1e-15 gmin=1e-18 trtol=1
.include $ROOT/bench/preamp_fixture.inc
.param init_end=0.4m init_edge=100n
Vsig sig 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vgs) v(xpre.xcore.sa) v(xpre.xcore.sb)
+ v(xpre.xcore.xlega1.m1) v(xpre.xcore.xlega1.c) v(xpre.xcore.xlega1.m2)
+ v(xpre.xcore.xlega2.m1) v(xpre.xcore.xlega2.c) v(xpre.xcore.xlega2.m2)
+ v(xpre.xcore.xlega3.m1) v(xpre.xcore.xlega3.c) v(xpre.xcore.xlega3.m2)
+ v(xpre.xcore.xlegb1.m1) v(xpre.xcore.xlegb1.c) v(xpre.xcore.xlegb1.m2)
+ v(xpre.xcore.xlegb2.m1) v(xpre.xcore.xlegb2.c) v(xpre.xcore.xlegb2.m2)
+ v(xpre.xcore.xlegb3.m1) v(xpre.xcore.xlegb3.c) v(xpre.xcore.xlegb3.m2)

foreach setting 40 34 26
  if $setting = 40
    alterparam gsel1=0
    alterparam gsel0=0
  end
  if $setting = 34
    alterparam gsel1=0
    alterparam gsel0=1
  end
  if $setting = 26
    alterparam gsel1=1
    alterparam gsel0=0
  end
  reset
  * The record runs to 3 ms, where vgs has settled at every corner, and its
  * last value serves as final.
  tran 1u 3m 0 5u uic
  wrdata leg_settling_{$setting}.txt v(vgs) v(xpre.xcore.sa) v(xpre.xcore.sb)
  + v(xpre.xcore.xlega1.m1) v(xpre.xcore.xlega1.c) v(xpre.xcore.xlega1.m2)
  + v(xpre.xcore.xlega2.m1) v(xpre.xcore.xlega2.c) v(xpre.xcore.xlega2.m2)
  + v(xpre.xcore.xlega3.m1) v(xpre.xcore.xlega3.c) v(xpre.xcore.xlega3.m2)
  + v(xpre.xcore.xlegb1.m1) v(xpre.xcore.xlegb1.c) v(xpre.xcore.xlegb1.m2)
  + v(xpre.xcore.xlegb2.m1) v(xpre.xcore.xlegb2.c) v(xpre.xcore.xlegb2.m2)
  + v(xpre.xcore.xlegb3.m1) v(xpre.xcore.xlegb3.c) v(xpre.xcore.xlegb3.m2)
end
.endc
.end

* preamplifier differential loop gain at every gain setting, init low and high
.include $ROOT/spice/preamp.spice
.param gsel1=0 gsel0=0 isel=0
.option abstol=1e-15 gmin=1e-18
.include $ROOT/bench/preamp_fixture.inc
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
shell python3 $ROOT/bench/preamp_loop.py split differential run.sp preamp_loop_split.sp
source preamp_loop_split.sp

foreach init 0 1
  foreach setting 100 50 20
    if $setting = 100
      alterparam gsel1=0
      alterparam gsel0=0
    end
    if $setting = 50
      alterparam gsel1=0
      alterparam gsel0=1
    end
    if $setting = 20
      alterparam gsel1=1
      alterparam gsel0=0
    end
    alterparam isel=$init
    reset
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

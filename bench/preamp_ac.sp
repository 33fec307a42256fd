* preamp gain and high-pass corner at every gain setting
.include $ROOT/spice/preamp.spice
.param gsel1=0 gsel0=0 isel=0
.option abstol=1e-15 gmin=1e-18
.include $ROOT/bench/preamp_fixture.inc
Vsig sig 0 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ina) v(inb) v(outp) v(outn) v(vgs) v(vfp)

* 40 dB
alterparam gsel1=0
alterparam gsel0=0
reset
op
print v(outp) v(outn) v(vgs) v(vfp) v(xpre.d1) v(xpre.xcore.sa) v(xpre.tail)
ac dec 40 0.01 1k
let vin = v(ina) - v(inb)
let vout = v(outp) - v(outn)
wrdata preamp_ac_100.txt vin vout

* 34 dB
alterparam gsel0=1
reset
ac dec 40 0.01 1k
let vin = v(ina) - v(inb)
let vout = v(outp) - v(outn)
wrdata preamp_ac_50.txt vin vout

* 26 dB
alterparam gsel1=1
alterparam gsel0=0
reset
ac dec 40 0.01 1k
let vin = v(ina) - v(inb)
let vout = v(outp) - v(outn)
wrdata preamp_ac_20.txt vin vout
.endc
.end

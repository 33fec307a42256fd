* preamplifier THD at 300 mVpp differential output, 10 Hz, 40 dB
.include $ROOT/spice/preamp.spice
.param gsel1=0 gsel0=0 isel=0
.option abstol=1e-15 gmin=1e-18
.include $ROOT/bench/preamp_fixture.inc

* SIGNAL
* 1.56 mV at cosine phase from 5 ms, once init has been released and the
* amplifier has settled; before that the two sources cancel. The 4% over
* 1.5 mV covers the gain lost to the high-pass and the sensor source, so the
* output reaches 300 mVpp at every corner.
Vsig sig start sin(0 1.56m 10 5m 0 90)
Vstart start 0 pwl(0 -1.56m 5m -1.56m 5.01m 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(sig)
tran 0.5m 0.505 0 0.25m uic
let vout = v(outp) - v(outn)
let vsig = v(sig)
wrdata preamp_thd.txt vout vsig
.endc
.end

* preamplifier input noise spectrum, 40 dB
.include $ROOT/spice/preamp.spice
.param gsel1=0 gsel0=0 isel=0
.option abstol=1e-15 gmin=1e-18
.option sparse
.include $ROOT/bench/preamp_fixture.inc
.include $ROOT/bench/preamp_op_aid.inc                 ; over 6e17 Ohm at 0.1 Hz, the lowest frequency here
Vsig sig 0 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* START FROM POWER-UP
option abstol=1e-14
tran 2u 1.9m 0 10u uic
wrnodev preamp_noise_sweep_nodes.txt
shell python3 $ROOT/bench/preamp_loop.py start_free run.sp preamp_noise_sweep_nodes.txt preamp_noise_sweep_start.sp
source preamp_noise_sweep_start.sp
op

* NOISE
noise v(outp, outn) Vsig dec 10 0.1 1k
setplot noise1
wrdata preamp_noise_sweep.txt inoise_spectrum onoise_spectrum
let at_10hz = inoise_spectrum[20] * 1e9
echo "sweep_noise_10hz_nv = $&at_10hz"
.endc
.end

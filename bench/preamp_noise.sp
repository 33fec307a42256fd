* preamplifier input noise at 10 Hz, 40 dB
.include $ROOT/spice/preamp.spice
.param gsel1=0 gsel0=0 isel=0
.option abstol=1e-15 gmin=1e-18
.option sparse
.include $ROOT/bench/preamp_fixture.inc
.include $ROOT/bench/preamp_op_aid.inc                 ; over 6e19 Ohm at 10 Hz, the only frequency here
Vsig sig 0 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* START FROM POWER-UP
* The power-up stops before init falls at 2 ms, and the operating point is
* found with init low from there, as in preamp_ac
option abstol=1e-14
tran 2u 1.9m 0 10u uic
wrnodev preamp_noise_nodes.txt
shell python3 $ROOT/bench/preamp_loop.py start_free run.sp preamp_noise_nodes.txt preamp_noise_start.sp
source preamp_noise_start.sp
op
let outcm = (v(outp) + v(outn)) / 2
wrdata preamp_noise_op.txt outcm

* NOISE
* the last argument asks for each device's share
noise v(outp, outn) Vsig lin 1 10 10 1
setplot noise1
let noise_nv = inoise_spectrum * 1e9
let gain = onoise_spectrum / inoise_spectrum
echo "noise_nv = $&noise_nv"
echo "noise_gain = $&gain"
print all > preamp_noise_parts.txt
.endc
.end

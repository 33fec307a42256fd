* rejection of a common 10 Hz resistance change in both sensors
.include $ROOT/spice/preamp.spice
.param gsel1=0 gsel0=0 isel=0
.option abstol=1e-15 gmin=1e-18
.include $ROOT/bench/preamp_fixture.inc
.include $ROOT/bench/preamp_op_aid.inc                 ; over 6e19 Ohm at 10 Hz, the only frequency here
Vsig sig 0 dc 0 ac 1

.control
set num_threads=1

* MISMATCH DRAW
* The analyses run on a copy sourced again, which must keep the draw of the
* circuit as loaded. Two devices are compared below.
let run_pair = @n.xpre.xp7a.nsg13_hv_pmos[delvto]
let run_sink = @n.xpre.xn3a.nsg13_hv_nmos[delvto]

* START FROM POWER-UP
* The power-up stops before init falls at 2 ms, and the operating point is
* found with init low from there, as in preamp_ac
option abstol=1e-14
tran 2u 1.9m 0 10u uic
wrnodev common_mode_nodes.txt
shell python3 $ROOT/bench/preamp_loop.py start_free run.sp common_mode_nodes.txt common_mode_start.sp
source common_mode_start.sp
op
let outcm = (v(outp) + v(outn)) / 2
let start_pair = @n.xpre.xp7a.nsg13_hv_pmos[delvto]
let start_sink = @n.xpre.xn3a.nsg13_hv_nmos[delvto]
let drift = abs(start_pair - const.run_pair) + abs(start_sink - const.run_sink)

* both sensors
alter Vblind acmag=1
ac lin 1 10 10
let common = mag(v(outp) - v(outn))

* active sensor alone
alter Vblind acmag=0
ac lin 1 10 10
let active = mag(v(outp) - v(outn))

* CHECKS
* The deck has no post, so a failed operating point, a lost draw or a zero
* common-mode output prints no figure, and the row then fails
if op1.outcm < 1.2 or op1.outcm > 2.1
  echo "common_mode: output common mode $&op1.outcm V, so the operating point failed, no figure"
else
  if op1.drift > 1e-12
    echo "common_mode: the sourced circuit lost the mismatch draw, no figure"
  else
    if ac1.common > 1e-30
      let rejection = 20 * log10(active / ac1.common)
      echo "rejection_db = $&rejection"
    else
      echo "common_mode: no common-mode output, no figure"
    end
  end
end
.endc
.end

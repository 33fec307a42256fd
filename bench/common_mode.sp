* rejection of a common 10 Hz resistance change in both sensors
.include $ROOT/spice/preamp.spice
.param gsel1=0 gsel0=0 isel=0
.option abstol=1e-15 gmin=1e-18
.include $ROOT/bench/preamp_fixture.inc
.include $ROOT/bench/preamp_op_aid.inc
Vsig sig 0 dc 0 ac 1

.control
set num_threads=1

* both sensors
alter Vblind acmag=1
ac lin 1 10 10
let common = mag(v(outp) - v(outn))

* active sensor alone
alter Vblind acmag=0
ac lin 1 10 10
let active = mag(v(outp) - v(outn))

if ac1.common > 1e-30
  let rejection = 20 * log10(active / ac1.common)
  echo "rejection_db = $&rejection"
else
  echo "common_mode: no common-mode output, no figure"
end
.endc
.end

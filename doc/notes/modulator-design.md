# Modulator

The modulator is a first-order, three-level switched-capacitor loop. One single-ended integrator takes the preamp's differential output by sampling inp on p1 and inn on p2 onto the same Cs, and each clock it adds -Q, 0 or +Q from Cref as the previous decision asks. Two latched comparators compare vint with vthp and vthn at the end of p2 and hold up and down for one period.

## Blocks

### phase_generator

- clk, rst_n and chop are shifted from dvdd to avdd by cross-coupled shifters. Their input inverter is 4 um long, and their pull-downs are 6/0.5 um against 0.5/4 um loads, so they flip with 1.08 V on the gate at ss and 0 C.
- p1 passes the shifted clkb while p2d is low and is held low otherwise, and p2 passes clk while p1d is low, so neither phase rises before the other's plate switches have opened.
- p1d = nand(p1b, p1_ramp) and p2d likewise. p1_ramp is p1 inverted by a 10 um long inverter on 96 fF, so p1d rises with p1 and falls about 18 ns after it. The summing-node switches therefore open first and the plate switches about 18 ns later, while both close together at the start of a phase.
- chop is taken by a master latch while p2 is high and passed on by a slave latch while p1 is high, so a change that leaves the counter just after clk rises reaches Cint inside the next p1.
- cnb = nand(s_qb, cf_ramp) and cfb = nand(s_q, cn_ramp), so a change of chop opens one orientation at once and closes the other about 18 ns later.

### integrator

- Folded-cascode OTA (integrator_ota): PMOS pair at 4 uA a side, NMOS folding with a low-voltage cascode mirror, 1 pF on the output for stability when the feedback factor is near 1. Gain 73 to 74.5 dB at vcm, above 71.6 dB at vcm +/- 0.55 V. Supply 22 uA, of which 2 uA is the ib_int diode.
- Cs = 5 units with bottom-plate sampling, Cref = 2 units, Cint = 3 units. One pulse moves vint by Cref Vr / Cint (0.33 V at 3.3 V).
- Cref is charged in p1 to vrefn for up, vrefp for down or vcm, and driven to the opposite reference (or vcm) in p2. Each clock therefore moves Cref Vr of charge.
- Cint sits between the summing node and vint through four switches, cn (normal) and cf (reversed). rst shorts vint to the summing node, so Cint is discharged and the OTA follows vcm.

### window_comparator

- Two StrongARM latches with 4 uA mirrored tails, evaluated while p2 is low and rst is not asserted. Their offset only moves the window, which a first-order loop tolerates.
- NAND SR latches hold up_h and down_h, and rst clears both.
- up and down are buffered by two hv inverters on dvdd.

## Ports

| Block | Ports |
|---|---|
| phase_generator | clk rst_n chop p1 p1b p1d p1db p2 p2b p2d p2db rst rstb cn cnb cf cfb avdd dvdd vss |
| integrator | inp inn vint vcm vrefp vrefn up_h down_h p1 p1b p1d p1db p2 p2b p2d p2db rst rstb cn cnb cf cfb ib_int avdd vss |
| integrator_ota | plus minus out ib_int avdd vss |
| window_comparator | vint vthp vthn p2 rst up_h down_h up down ib_cmp avdd dvdd vss |

## Timing

Each interval is taken between mid-supply crossings, from a 3.3 ms cut of the modulator bench with chop toggled (schematic).

| Interval, ns | tt | slow | fast |
|---|---|---|---|
| clk crossing to p1 falling | 44.5 | 58.6 | 34.7 |
| p1 falling to p1d falling | 17.9 | 21.4 | 16.1 |
| p1d falling to p2 rising | 1.3 | 1.6 | 1.2 |
| p2 falling to p2d falling | 17.9 | 21.4 | 16.1 |
| p2d falling to p1 rising | 1.3 | 1.5 | 1.2 |
| cn falling to cf rising after a chop change | 18.3 | 21.8 | 16.6 |
| clk crossing to the last phase event | 86.6 | 110.5 | 72.4 |

## Benches

- integrator_loop breaks the OTA output with a Tian probe while the integrator's own p2 network (Cs to inn, Cref to vcm, Cint in normal orientation) and a window_comparator load vint. A weakly conducting reset device sets the operating point.
- modulator runs the three blocks from the bias block with seven static inputs from -80% to +80% of full scale, 43 clock periods each, without a reset between them. The input steps in mid-p2. bench/modulator.py counts up - down at 40 clk rising edges of each input, starting two edges after the step, and corrects each count by the change of vint over its window in pulse steps. The pulse step is fitted from vint's move each clock against the held decision. The script fails unless all seven windows are complete.
- The modulator bench starts from a supply ramp under reset (see the start-up note). It runs at a 10 us maximum step with trtol=1, with every clk and rst_n edge in four straight pieces (see Gate-delay phase generator stops at clock edges), and writes its vectors at the solver's own time points (see Pulse step read from a coarse grid).

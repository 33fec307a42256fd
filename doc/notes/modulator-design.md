# Modulator

The modulator is a first-order, three-level switched-capacitor loop. One single-ended integrator takes the preamp's differential output by sampling inp on p1 and inn on p2 onto the same Cs, and each clock it adds -Q, 0 or +Q from Cref as the previous decision asks. Two latched comparators compare vint with vthp and vthn at the end of p2 and hold up and down for one period.

## Blocks

### phase_generator

- clk, rst_n and chop are shifted from dvdd to avdd by cross-coupled shifters. Their input inverter is 4 um long, and their pull-downs are 6/0.5 um against 0.5/4 um loads, so they flip with 1.08 V on the gate at ss and 0 C.
- p1 passes the shifted clkb while p2d is low and is held low otherwise, and p2 passes clk while p1d is low, so neither phase rises before the other's plate switches have opened.
- p1db and then p1d follow p1 through two inverters, so the plate switches open one to two gate delays after the summing-node switch.
- chop is taken by a master latch while p2 is high and passed on by a slave latch while p1 is high, so a change that leaves the counter just after clk rises reaches Cint inside the next p1.
- cn follows the chop latch while cf is low and is held low while cf is high, and cf the reverse, so each orientation closes only after the other has opened.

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

In a 3.3 ms cut of the modulator bench at tt (schematic, `save all`), p1 fell 44.5 ns after the clk crossing, p1d 0.5 ns after p1 and p2 rose 0.3 ns after that. Every phase of an edge therefore switches within about a nanosecond, in one burst of time points. Slow and fast were not probed for these intervals. A plate delay of about 18 ns was tried and taken out again for its cost (see Cost of the plate delay).

## Benches

- integrator_loop breaks the OTA output with a Tian probe while the integrator's own p2 network (Cs to inn, Cref to vcm, Cint in normal orientation) and a window_comparator load vint. A weakly conducting reset device sets the operating point.
- modulator runs the three blocks from the bias block with seven static inputs from -80% to +80% of full scale, 43 clock periods each, without a reset between them. The input steps in mid-p2. bench/modulator.py counts up - down at 40 clk rising edges of each input, starting two edges after the step, and corrects each count by the change of vint over its window in pulse steps. The pulse step is fitted from vint's move each clock against the held decision. The script fails unless all seven windows are complete.
- The modulator bench starts from a supply ramp under reset (see the start-up note). It runs at a 10 us maximum step with trtol=1, with every clk and rst_n edge in four straight pieces (see Gate-delay phase generator stops at clock edges), and writes its vectors at the solver's own time points (see Pulse step read from a coarse grid).

# Preamp core layout

The preamp core (spice/preamp_core.spice) is drawn by layout/preamp_core.py, a klayout.db script that reads the schematic, places the kit's PCells (sg13_hv_pmos, sg13_hv_nmos, cap_cmim, rppd, ntap1, ptap1) and draws its own straight wires and vias. `make layout` writes build/layout/preamp_core.gds, and `make layout-png` draws doc/preamp_core_layout.png from it with layout/plot_layout.py. The cell is 243.0 um wide and 474.7 um high.

## Floorplan

From top to bottom:
- the capacitor array with its buses, 213 by 240 um;
- one row with side A's init switches, leg resistor and gain switches on the left, the gain decode in the middle and side B's copy on the right;
- two rows of the input-pair quad;
- nine rows of legs, side A's on the left half and side B's on the right half.

Side B is the mirror image of side A about the centre line of the array. Its devices are mirrored copies of side A's, a net and its mirror share one track where each stays in its own half, and side B's risers mirror side A's. Nets that both sides use (supplies, bias and gain lines) get one riser on each side.

## Capacitor array

Every unit is a cap_cmim of 11.55 um square (0.2 pF) on a 13.35 um pitch. The array holds 16 rows of 14 active units inside a ring of dummies, 288 units in all:

| Group | Units a side | Place |
|---|---|---|
| CA | 100 | the rest of its side's rows |
| CB unit 1, 2, units 3 to 5 | 1, 1, 3 | the two rows at the centre (side A) and the two side B rows next to them |
| spare | 7 | row ends, drawn as dummies |
| ring | 64 in all | outer rows and columns, drawn as dummies |

Each row belongs to one side, and the rows run ABBAABBAABBAABBA from the bottom, so each side's rows are symmetric about the array's centre. Side B's units are placed at side A's positions turned by 180 degrees and moved one row. The centroid of each CA lies 0.67 um from the array's centre, that of side A's CB unit 1 at (6.7, -6.7) um and side B's at (-6.7, -20.0) um.

The top plates of a row join through TopVia2 on a TopMetal2 strip that runs to a TopMetal1 bus at the array's side (side A left, side B right). Each bus drops through TopVia1 and Via4 to a Metal4 riser into the rows. Each bottom plate drops through Via4 to a Metal4 strip of its own net under the row, which runs out to a Metal3 bus at the array's side. Both plates of every dummy are on vss (TopMetal2 strips at the row ends and across the ring rows, Metal4 strips to a Metal3 bus), so LVS drops them as shorted.

The schematic now gives CA as 100 units (cap_cmim w=l=11.55u m=100). One plate of 115.5 um square has a tenth of the perimeter of 100 units, which LVS does not merge, and it is over the kit's largest single MIM (MIM.g, 5625 um2).

## Input pair

Each of XM1 and XM2 is drawn as two halves of 200u/10u with 10 fingers of 20 um. The halves are crossed: XM1 then XM2 in the upper row, XM2 then XM1 in the lower one, with side B's half mirrored in each row. A tie under and above each finger keeps every point of the pair within 20 um of a tie (LU.a). LVS merges the halves into the schematic's devices, since widths add and the finger count is not compared.

## Wiring

Every row has a channel above it for the gates and the upper rppd ends and a channel below it for sources, drains and ties. A net has one Metal3 track in each channel that it uses. Each pin is a straight Metal2 stub with Via1 at the pin and Via2 at the track, and Metal4 risers join a net's tracks across channels. No router is used, and every position follows from the schematic's order and the rules below:
- sa, sb, la and lb take the first tracks of a channel with a vss track beside them;
- the feedback plates and outputs (pa1 to pb3, outn, outp) take the last tracks, with an avdd track before them;
- their risers keep 3 um from the summing nodes' risers, and a second vss riser runs between the feedback risers and the summing node's.

## Results

| Check | Command | Result |
|---|---|---|
| drc | `signoff run signoff/preamp_core.toml --only drc,lvs,pex` | no violation (kit's main and maximal decks) |
| lvs | same run | 196 devices and 15 ports match |
| pex | same run | preamp_core.wiring_fF = 5486 |
| area | same run | preamp_core.area_um2 = 115,350 |
| fault summing_node_via | `signoff run signoff/preamp_core.toml --only faults` | caught by lvs (sa split between the array and the devices) |

The fault is tests/faults/preamp_core_summing_via.patch. It leaves out the TopVia1 of side A's summing-node stack, and its build remakes the GDS.

## preamp_ac on the extracted core

The configuration signoff/preamp_core.toml runs the locked gain_error row on the extracted core with the same deck and post as signoff/forlock.toml. It includes spice/bias.spice and spice/pseudo_bias.spice through [spice] include, because the fixture instantiates those blocks and they are no cells of this configuration.

The AC bench now in bench/preamp_ac.sp reads two devices' mismatch draws by their schematic names (xpre.xcore.xm1, xpre.xcore.xlega1.xk1). The extracted netlist renumbers its devices, so ngspice reports "no such device" on those lines and the run does not count. The AC and sweep files of that run are still written. Read with the bench's own gain_error_db and highpass_corner_hz, the run at tt (`signoff sim signoff/preamp_core.toml preamp_ac --corner tt --samples 0`, current schematic, extracted) gives 0.084 dB and 0.743 Hz at 40 dB and 0.066 dB and 0.744 Hz at 34 dB. The run reached the 30-minute limit in its 26 dB setting, so signoff reports the row as not measured.

The figures below come from the tone part of the earlier transient bench, copied under build/layout/diag with its own post (one corner a run, `--samples 0`).

| Layout and schematic | Corner | 40 dB | 34 dB | 26 dB |
|---|---|---|---|---|
| mirrored, transmission-gate resets, before the shields | tt | 0.203 | 0.175 | 0.105 |
| with the shields, transmission-gate resets | tt | 0.093 | 0.083 | 0.051 |
| with the shields, transmission-gate resets | slow | 0.088 | 0.082 | not finished |
| with the shields, transmission-gate resets | fast | 0.121 | 0.097 | not finished |
| with the shields, NMOS resets with dummies (current) | tt | 0.130 | 0.091 | 0.037 |

Values are gain errors in dB at 40 Hz, extracted. The 26 dB tone runs at slow and fast were stopped unfinished when the schematic changed. On the schematic the same deck gave 0.001 and 0.033 dB at 40 and 34 dB (transmission-gate resets, tt), and before the merge of the transmission-gate resets 0.019, 0.051 and 0.040 dB with CA as 100 units (`signoff sim signoff/forlock.toml preamp_ac --corner tt --samples 0`, 80 s of CPU).

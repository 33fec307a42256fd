# Gain of the extracted core at 40 Hz

With the mirrored floorplan the tone runs of preamp_ac on the extracted core at tt read the gain 0.203, 0.175 and 0.105 dB low at 40, 34 and 26 dB, against 0.001 and 0.033 dB on the schematic at 40 and 34 dB (`signoff sim signoff/preamp_core.toml preamp_ac --corner tt --samples 0`). The phase at 40 Hz was within 0.2 degrees of the schematic's, so the loss came from the capacitor ratio and not from the high-pass.

Two copies of the extracted netlist were run with the tone part of the bench alone (a copy of the deck under build/layout/diag, one corner, schematic key pointed at the copy). Without the capacitors on sa and sb the error fell to 0.112 dB at 40 dB, and without those on the legs' inner nodes to 0.162 dB. The summing node saw 3.2 fF to pa1 and the leg end la 1.6 fF, where a unit's own fringe, which CA shares, is 1.2 fF. The inner nodes of leg a1 saw another 8 fF to pa1, and the leg's long gates tie those nodes to la.

The leg ends la and lb are now routed like the summing nodes, with a vss track beside them and risers 3 um from any feedback riser. An avdd track separates the feedback plates from the other tracks of a channel, and a second vss riser runs down between the feedback risers and the summing node's. sa to pa1 fell to 2.3 fF and la to pa1 below 0.1 fF. The tone runs then read 0.093, 0.083 and 0.051 dB at tt (extracted).

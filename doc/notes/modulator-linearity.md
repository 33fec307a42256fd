# Modulator linearity with the gate-delay phase generator

With the gate-delay phase generator the modulator bench (seven static inputs, 40 periods each, 10 us maximum step) read an INL of 0.66% at tt, 1.65% at slow and 1.06% at fast, against 1% (schematic, `signoff sim` of the modulator bench at each corner). The RC-delayed block had read 0.0029% at tt with 100 periods an input. The same bench at a 1 us maximum step read 0.64% at tt, so the long step is not the cause.

The pulse step that the bench fits is 0.175 V at tt, and vint moves by about 0.6 of the ideal Cs/Cint and Cref Vr/Cint for both the input and the reference charge, so the full scale (0.198 V) is right. The input's share of the vint move grows with its size, from 0.96 to 1.04 V/V between the inner and outer inputs, and that is the INL.

The same bench with the RC-delayed block in place of the gate-delay one, at a 1 us maximum step, read 0.0036% at tt with a pulse step of 0.331 V, the ideal Cref Vr/Cint (signoff sim, a configuration copy pointing at the committed RC-delayed netlist). The loss of about half of each charge packet therefore comes from the gate-delay phase generator. We suspect the bottom-plate timing: the plate switches (p1d, p2d) now open one or two gate delays (0.3 to 4 ns) after the summing-node switches (p1, p2), where the RC-delayed block gave about 1.4 us, so part of the plate switches' signal-dependent charge still reaches Cs. An overlap of the Cint orientation switches (cn, cf) would also lose charge each clock. Neither is shown yet by a run. The next step is to probe p1, p1d, cn and cf in the modulator bench, give the plate phases a delay of tens of nanoseconds, and rerun the bench at every corner.

The whole-channel count does not show the loss, because signal and reference charge scale together (50, 52 and 53 at tt, slow and fast).

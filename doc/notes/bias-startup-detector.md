# Start-up kick left on in the bias core

The first cut of the start-up had a 0.5/60 um pull-up on the detector node and a 10/2 um detector. At the core's operating point the detector could not sink the pull-up's 0.76 uA, so the detector node sat at 1.3 V and the kick device kept injecting current from the PMOS gate into the core diode. The core then ran 40% above its design current and lost its PTAT behaviour (its share fell with temperature at tt).

We lengthened the pull-up to 200 um (0.2 uA at tt) and widened the detector to 40/1 um, four fingers, so that it sinks several times the pull-up at the core's Vgs. The detector node now sits near vss once the core runs, and the kick device is off with a negative Vgs.

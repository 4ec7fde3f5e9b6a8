# chargepump failure notes

## NB and PB units as pump sources

With NB sinks (0.6 V of drain headroom at ss_cold) and PB sources (about 0.35 V), VINT had only about 0.65 V of room at ss_cold, too little for VREF +/- 0.3 V plus the IFP copy's own headroom. The pumps now run from local references with wide devices and 0.1 to 0.15 V of degeneration. The PMOS reference is fed by one NB unit, and the NMOS reference by a PMOS copy of it, so the up and down currents share one current and CP2's asymmetry stays near 0.02 uA.

## VINT forced relative to VREF in the bench

The first cp_dc forced VINT with a source referenced to VREF. At VREF + 0.3 V the clamp's PMOS conducted back into VREF, and the bench latched at VREF = 2.04 V, which read as a 3k output resistance. The bench now reads VREF first and forces VINT with an absolute source.

## Dummy diode levels

The first sources' dummy (nfet W=2 L=4) sat at 1.22 V with 24 uA, 0.3 V above VREF. The sinks' dummy, first an lvt PMOS W=8 L=4, fell to 0.42 V at ss_cold with 22 uA. They are now W=4 L=4 and W=24 L=4, which puts the sources' dummy at 1.0 V and the sinks' dummy at 0.94 V (tt) and 0.63 V (ss_cold), so the steering nodes move little when a pump changes side.

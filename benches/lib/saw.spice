* GPS L1 SAW filter model
* Lumped stand-in for an off-chip GPS L1 SAW filter, 50 ohm in and out. A typical part has about 1.5 dB of
* insertion loss and a pass band of about 2 MHz around 1575.42 MHz. Here a series resonator and a shunt tank,
* open at the centre, give 1.5 dB at the centre, 0.02 dB of droop over the 2 MHz band and a 3 dB bandwidth
* near 28 MHz, with skirts far gentler than a real SAW. The shunt tank also gives the output a DC path.
.subckt saw IN OUT
RLOSS IN A 18.9
LSER A B 473n
CSER B OUT 21.577f
LSHUNT OUT 0 10n
CSHUNT OUT 0 1.02058p
.ends saw

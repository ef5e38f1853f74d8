* I and Q mixer and TIA core
.subckt iq_core RFP RFN LOIP LOIN LOQP LOQN IFIP IFIN IFQP IFQN C0 C1 C2 C3
+ IB_MIX IB_TIAI IB_TIAQ VCM VBLOP VBLON ITPI ITNI ITPQ ITNQ EN VDDMIX VDDTIA VSS

* The test injectors reach the virtual grounds through the ports ITPI to ITNQ. The wire estimates
* of the joins sit one level up in frontend_analog, because this cell is drawn and its LVS takes
* devices only.

* shared gm reference of both mixers
* One diode sets the gm gates of the I and Q pairs, so that its mismatch moves both channels
* together and no longer unbalances I against Q. It sits midway between the two gm pairs, and its
* source and both pairs' sources share their own symmetric ground line, joined to VSS only here.
XMREF IB_MIX IB_MIX VSS VSS sg13_lv_nmos w=2.68u l=0.25u ng=2 ; both mixers' 20 uA, two 1.34 um units: 1/15 of each gm device at the same density
XCREF IB_MIX VSS cap_cmim w=18u l=18u                    ; 0.5 pF RF ground, 200 ohm at 1.6 GHz against the diode's 2 kohm; 1 ns with the diode

* I channel
XMIXI RFP RFN LOIP LOIN ITPI ITNI VBLOP VBLON VTRIMI IB_MIX EN VDDMIX VSS VSS gilbert
XAMPI ITPI ITNI IFIP IFIN VTRIMI C0 C1 C2 C3 IB_TIAI VCM CMI CMI EN VDDTIA VSS tia_amp
XFBI ITPI ITNI IFIP IFIN C0 C1 C2 C3 VDDTIA VSS tia_feedback

* Q channel
* The Q outputs are crossed, so that with the LO's Q phase lagging I the upper sideband comes out
* as I + jQ at +4 MHz.
XMIXQ RFP RFN LOQP LOQN ITPQ ITNQ VBLOP VBLON VTRIMQ IB_MIX EN VDDMIX VSS VSS gilbert
XAMPQ ITPQ ITNQ IFQN IFQP VTRIMQ C0 C1 C2 C3 IB_TIAQ VCM CMQ CMQ EN VDDTIA VSS tia_amp
XFBQ ITPQ ITNQ IFQN IFQP C0 C1 C2 C3 VDDTIA VSS tia_feedback
.ends iq_core

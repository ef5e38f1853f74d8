* I and Q mixer and TIA core
.subckt iq_core RFP RFN LOIP LOIN LOQP LOQN IFIP IFIN IFQP IFQN C0 C1 C2 C3
+ IB_MIXI IB_MIXQ IB_TIAI IB_TIAQ VCM VBLOP VBLON ITPI ITNI ITPQ ITNQ EN VDDMIX VDDTIA VSS

* The test injectors reach the virtual grounds through the ports ITPI to ITNQ. The wire estimates
* of the joins sit one level up in frontend_analog, because this cell is drawn and its LVS takes
* devices only.

* I channel
XMIXI RFP RFN LOIP LOIN ITPI ITNI VBLOP VBLON VTRIMI IB_MIXI EN VDDMIX VSS gilbert
XAMPI ITPI ITNI IFIP IFIN VTRIMI C0 C1 C2 C3 IB_TIAI VCM CMI CMI EN VDDTIA VSS tia_amp
XFBI ITPI ITNI IFIP IFIN C0 C1 C2 C3 VDDTIA VSS tia_feedback

* Q channel
* The Q outputs are crossed, so that with the LO's Q phase lagging I the upper sideband comes out
* as I + jQ at +4 MHz.
XMIXQ RFP RFN LOQP LOQN ITPQ ITNQ VBLOP VBLON VTRIMQ IB_MIXQ EN VDDMIX VSS gilbert
XAMPQ ITPQ ITNQ IFQN IFQP VTRIMQ C0 C1 C2 C3 IB_TIAQ VCM CMQ CMQ EN VDDTIA VSS tia_amp
XFBQ ITPQ ITNQ IFQN IFQP C0 C1 C2 C3 VDDTIA VSS tia_feedback
.ends iq_core

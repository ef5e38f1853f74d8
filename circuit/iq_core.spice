* I and Q mixer and TIA core
.subckt iq_core RFP RFN LOIP LOIN LOQP LOQN IFIP IFIN IFQP IFQN C0 C1 C2 C3
+ IB_MIXI IB_MIXQ IB_TIAI IB_TIAQ VCM VBLOP VBLON ITPI ITNI ITPQ ITNQ EN VDDMIX VDDTIA VSS

* I channel
XMIXI RFP RFN LOIP LOIN GIP GIN VBLOP VBLON VTRIMI IB_MIXI EN VDDMIX VSS gilbert
XTIAI GIP GIN IFIP IFIN VTRIMI C0 C1 C2 C3 IB_TIAI VCM EN VDDTIA VSS tia

* Q channel
* The Q outputs are crossed, so that with the LO's Q phase lagging I the upper sideband comes out
* as I + jQ at +4 MHz.
XMIXQ RFP RFN LOQP LOQN GQP GQN VBLOP VBLON VTRIMQ IB_MIXQ EN VDDMIX VSS gilbert
XTIAQ GQP GQN IFQN IFQP VTRIMQ C0 C1 C2 C3 IB_TIAQ VCM EN VDDTIA VSS tia

* test injectors at the virtual grounds
Rw_itpi ITPI GIP 1                                     ; wire estimate
Rw_itni ITNI GIN 1                                     ; wire estimate
Rw_itpq ITPQ GQP 1                                     ; wire estimate
Rw_itnq ITNQ GQN 1                                     ; wire estimate
.ends iq_core

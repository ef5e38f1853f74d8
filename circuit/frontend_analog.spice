* Analog front end
.subckt frontend_analog RFIN LOIP LOIN LOQP LOQN IBIAS EN LNAON LNALIN TESTON ITEST C0 C1 C2 C3
+ IFIP IFIN IFQP IFQN VDDLNA VDDSTEER VDDBAL VDDMIX VDDTIA VDDBIAS VSS

* RF input
XLNA RFIN LNAOUT LNAON LNALIN IB_LNA VDDLNA VDDSTEER VSS lna
XBAL LNAOUT RFP RFN IB_BAL LNAON VDDBAL VSS balun

* mixers and TIAs
XCORE RFP RFN LOIP LOIN LOQP LOQN IFIP IFIN IFQP IFQN C0 C1 C2 C3
+ IB_MIX IB_TIAI IB_TIAQ VCM VBLOP VBLON ITPI ITNI ITPQ ITNQ EN VDDMIX VDDTIA VSS iq_core

* bias; both mixer currents feed the core's one gm reference
XBIAS IBIAS EN TESTON ITEST IB_LNA IB_BAL IB_MIX IB_MIX IB_TIAI IB_TIAQ VCM VBLOP VBLON
+ ITPI ITNI ITPQ ITNQ VDDBIAS VSS bias

* wire load estimates
Cw_rfp RFP VSS 30f                                     ; wire load estimate, balun to both mixers
Cw_rfn RFN VSS 30f                                     ; wire load estimate, balun to both mixers

* join estimates of the core, mixer outputs to the TIA inputs
Cw_itpi ITPI VSS 20f                                   ; wire load estimate, line to the TIA
Cw_itni ITNI VSS 20f                                   ; wire load estimate, line to the TIA
Cw_itpq ITPQ VSS 20f                                   ; wire load estimate, line to the TIA
Cw_itnq ITNQ VSS 20f                                   ; wire load estimate, line to the TIA

* join estimates of the bias lines to the core
Cw_vcm VCM VSS 40f                                     ; wire load estimate, lines to both TIAs
Cw_vblop VBLOP VSS 20f                                 ; wire load estimate, line to both mixers
Cw_vblon VBLON VSS 20f                                 ; wire load estimate, line to both mixers
.ends frontend_analog

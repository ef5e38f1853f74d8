* coign-gnss front end
.subckt frontend RFIN LOIP LOIN LOQP LOQN IBIAS EN LINEAR G0 G1 G2 G3 TEST TCLK ITEST
+ IFIP IFIN IFQP IFQN VDDLNA VDDSTEER VDDBAL VDDMIX VDDTIA VDDBIAS VDDD VSS

* sequencer, from the RTL wrapper or the routed netlist that each bench includes
XSEQ EN TEST TCLK LINEAR G0 G1 G2 G3 C0 C1 C2 C3 LNAON LNALIN TESTON VDDD VSS sequencer

XANA RFIN LOIP LOIN LOQP LOQN IBIAS EN LNAON LNALIN TESTON ITEST C0 C1 C2 C3
+ IFIP IFIN IFQP IFQN VDDLNA VDDSTEER VDDBAL VDDMIX VDDTIA VDDBIAS VSS frontend_analog
.ends frontend

TIA amplifier loop in a fixed code-0 feedback

.include $ROOT/circuit/bias.spice

* supplies and the product's bias block
VDDT VDDT 0 {vdd}
VEN ENS 0 {vdd}
REN ENS EN 1k
IBIAS 0 IBIAS 10u
RIBIAS IBIAS 0 100meg
RTESTON TESTON 0 1k
RITEST ITEST 0 100meg
XBIAS IBIAS EN TESTON ITEST IBL IBB IBM IBMQ IBT IBTQ VCM VBLOP VBLON ITPI ITNI ITPQ ITNQ VDDT 0 bias

* code pins low: code 0, the feedback of lowest resistance
RC0 C0 0 1k
RC1 C1 0 1k
RC2 C2 0 1k
RC3 C3 0 1k

* gm-node source per side, 12 kohm and 90 fF to the input common mode
VSRC VSRC 0 0.32
XRSP VSRC INP 0 rppd w=0.5u l=23.5u b=0
XRSN VSRC INN 0 rppd w=0.5u l=23.5u b=0
XCSP INP 0 cap_cmim w=7.7u l=7.7u
XCSN INN 0 cap_cmim w=7.7u l=7.7u

* fixed feedback of code 0 per side, R_u/19 and 19 C_u, with the output probes
XRFP INP BN 0 rppd w=19u l=62u b=0
XCFP INP BN cap_cmim w=112.5u l=112.5u
XRFN INN BP 0 rppd w=19u l=62u b=0
XCFN INN BP cap_cmim w=112.5u l=112.5u
VIP BP AP dc 0 ac 0
VIN BN AN dc 0 ac 0
IIP 0 BP dc 0 ac 0
IIN 0 BN dc 0 ac 0

* amplifier with its common-mode line joined, trim gate loaded by a mixer-side diode
XAMP INP INN AP AN VTRIM C0 C1 C2 C3 IBT VCM CMC CMC EN VDDT 0 tia_amp
XMTR VT VTRIM VDDT VDDT sg13_lv_pmos w=12u l=0.5u ng=2
RTR VT 0 10k

* IF load: 1 pF per pin, 20 kohm differential
CLP BP 0 1p
CLN BN 0 1p
RLD BP BN 20k

.control
set num_threads=1
save v(AP) v(AN) v(BP) v(BN) i(VIP) i(VIN)
alter @VIP[acmag] = 0.5
alter @VIN[acmag] = 0.5
alter @VIN[acphase] = 180
ac dec 40 1e4 1e10
let tv = -(v(AP)-v(AN))/(v(BP)-v(BN))
set vplot = $curplot
alter @VIP[acmag] = 0
alter @VIN[acmag] = 0
alter @IIP[acmag] = 0.5
alter @IIN[acmag] = 0.5
alter @IIN[acphase] = 180
ac dec 40 1e4 1e10
let iab = -(i(VIP) - i(VIN))
let ti = -iab/(iab + 1)
let tvc = {$vplot}.tv
wrdata amp_code0.txt tvc ti
.endc
.end

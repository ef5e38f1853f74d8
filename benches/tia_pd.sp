TIA power-down supply current

.include $ROOT/circuit/gilbert.spice
.include $ROOT/circuit/tia_amp.spice
.include $ROOT/circuit/tia_feedback.spice
.include $ROOT/circuit/tia.spice

* supplies, bias lines pulled down as the bias block does in power-down
VDDT VDDT 0 {vdd}
VDDM VDDM 0 {vdd}
RIBT IBT 0 1k
RIBM IBM 0 1k
RCM VCM 0 16.5k
CCM VCM 0 1p
VEN ENS 0 0
REN ENS EN 1k

* code pins held at 0
RC0 C0 0 1k
RC1 C1 0 1k
RC2 C2 0 1k
RC3 C3 0 1k

* mixer off, LO at its common mode
VLO LOS 0 {vdd/2}
RLOP LOS LOP 100
RLON LOS LON 100
RBLP VBLOP 0 1k
RBLN VBLON 0 1k
RRFP RFP 0 50
RRFN RFN 0 50
* one mixer's half of the core's shared gm reference diode
XMREF IBM IBM 0 0 sg13_lv_nmos w=1.34u l=0.25u ng=1     ; one 1.34 um unit for this mixer's 20 uA, 1/15 of each gm device
XMIX RFP RFN LOP LON INP INN VBLOP VBLON VTRIM IBM EN VDDM 0 0 gilbert

* TIA and IF load
XTIA INP INN OUTP OUTN VTRIM C0 C1 C2 C3 IBT VCM EN VDDT 0 tia
CLP OUTP 0 1p
CLN OUTN 0 1p
RLD OUTP OUTN 20k

.control
set num_threads=1
save i(VDDT)
tran 2n 4u
meas tran ipd avg i(VDDT) from=2u to=4u
if ( ipd < 0 | ipd > 0 )
  let ua = -ipd*1e6
  echo "tia_pd_ua = $&ua"
else
  echo "tia_pd: measurement failed"
end
.endc
.end

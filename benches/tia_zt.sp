TIA transimpedance at 4 MHz with and without the commutation resistor

.include $ROOT/circuit/tia_amp.spice
.include $ROOT/circuit/tia_feedback.spice
.include $ROOT/circuit/tia.spice
.param code=0
.param b0={code - 2*floor(code/2)}
.param b1={floor(code/2) - 2*floor(code/4)}
.param b2={floor(code/4) - 2*floor(code/8)}
.param b3={floor(code/8)}
.param rcom=1e9

* supplies and bias
VDDT VDDT 0 {vdd}
IBT 0 IBT 20u
VCMS VCMS 0 0.32
RCM VCMS VCM 16.5k
CCM VCM 0 1p
VEN ENS 0 {vdd}
REN ENS EN 1k

* code pins
VC0 C0S 0 {b0*vdd}
VC1 C1S 0 {b1*vdd}
VC2 C2S 0 {b2*vdd}
VC3 C3S 0 {b3*vdd}
RC0 C0S C0 1k
RC1 C1S C1 1k
RC2 C2S C2 1k
RC3 C3S C3 1k

* gm-node source: 12 kohm and 70 fF per side, differential test current
VSRC VSRC 0 0.32
RSP VSRC INP 12k
RSN VSRC INN 12k
CSP INP 0 70f
CSN INN 0 70f
IINP 0 INP dc 0 ac 0.5
IINN 0 INN dc 0 ac 0.5 180

* commutation resistor 1/(4 fLO CG) per side to the input common mode
RCP INP CMI {rcom}
RCN INN CMI {rcom}

* TIA and IF load
XTIA INP INN OUTP OUTN VTRIM C0 C1 C2 C3 IBT VCM EN VDDT 0 tia
CLP OUTP 0 1p
CLN OUTN 0 1p
RLD OUTP OUTN 20k

.control
set num_threads=1
save v(OUTP) v(OUTN)
let rc = 1/(4*1571.42e6*70e-15)
set rcval = "$&rc"
foreach c 0 7 15
  alterparam code=$c
  alterparam rcom=1e9
  reset
  ac dec 20 1e5 1e8
  let zt = db(v(OUTP)-v(OUTN))
  meas ac zt_dc find zt at=1e5
  meas ac zt_if find zt at=4e6
  let lim = zt_dc - 3
  meas ac pole_hz when zt=lim fall=1
  if ( zt_if > 0 & pole_hz > 0 )
    let pole_mhz = pole_hz/1e6
    echo "tia_zt{$c}_db = $&zt_if"
    echo "tia_pole{$c}_mhz = $&pole_mhz"
    set zdc{$c} = "$&zt_if"
    set zif = "$&zt_if"
  else
    echo "tia_zt: measurement failed at code $c"
    set zif = "0"
  end
  alterparam rcom=$rcval
  reset
  ac lin 1 4e6 4e6
  let ztc = db(v(OUTP)-v(OUTN))
  let delta = ztc - $zif
  echo "tia_zt{$c}_rcom_db = $&ztc"
  echo "tia_r1_delta{$c}_db = $&delta"
end
let range = $zdc15 - $zdc0
echo "tia_zt_range_db = $&range"
.endc
.end

Feedback resistance per code against the unit resistor

.include $ROOT/circuit/tia_feedback.spice
.param code=0
.param b0={code - 2*floor(code/2)}
.param b1={floor(code/2) - 2*floor(code/4)}
.param b2={floor(code/4) - 2*floor(code/8)}
.param b3={floor(code/8)}

* supply, code pins and the network biased at VCM
VDDT VDDT 0 {vdd}
VC0 C0S 0 {b0*vdd}
VC1 C1S 0 {b1*vdd}
VC2 C2S 0 {b2*vdd}
VC3 C3S 0 {b3*vdd}
RC0 C0S C0 1k
RC1 C1S C1 1k
RC2 C2S C2 1k
RC3 C3S C3 1k
VIN INP 0 0.32
VINN INN 0 0.32
VOP OUTP 0 0.32
VON OUTN 0 0.34
XFB INP INN OUTP OUTN C0 C1 C2 C3 VDDT 0 tia_feedback

* lone unit resistor at the same bias
VRA RA 0 0.34
VRB RB 0 0.32
XRU RA RB 0 rppd w=1u l=62u b=0

.control
set num_threads=1
let worst = 0
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$c
  reset
  op
  let ru = 0.02/(-i(VRA))/1e3
  let rf = 0.02/i(VIN)/1e3
  let ideal = ru/(19 - $c)
  let err = 100*(rf/ideal - 1)
  echo "tia_rf{$c}_kohm = $&rf" 
  echo "tia_rf{$c}_err_pct = $&err"
  if abs(err) > abs(worst)
    let worst = err
  end
end
echo "tia_ru_kohm = $&ru"
echo "tia_rf_err_max_pct = $&worst"
.endc
.end

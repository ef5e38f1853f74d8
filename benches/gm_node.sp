Mixer gm-node capacitance from its admittance

.include $ROOT/circuit/bias.spice

* supplies and the product's bias block
VDDM VDDM 0 {vdd}
VEN ENS 0 {vdd}
REN ENS EN 1k
IBIAS 0 IBIAS 10u
RIBIAS IBIAS 0 100meg
RTESTON TESTON 0 1k
RITEST ITEST 0 100meg
XBIAS IBIAS EN TESTON ITEST IBL IBB IBM IBMQ IBT IBTQ VCM VBLOP_B VBLON_B ITPI ITNI ITPQ ITNQ VDDM 0 bias

* trim gate from a TIA-side diode at its nominal 10 uA
XMTD VTRIM VTRIM VDDM VDDM sg13_lv_pmos w=3u l=0.5u
ITD VTRIM 0 10u

* RF inputs at the balun's 100 ohm loads, LO pins at their common mode
RRFP RFP 0 100
RRFN RFN 0 100
VLO LOS 0 {vdd/2}
RLOP LOS LOP 100
RLON LOS LON 100

* frozen LO: the P switches on, the N switches off
VBLP VBLPS 0 {vdd}
RBLP VBLPS VBLOP 1k
RBLN VBLON 0 1k

* switch outputs held at the TIA's input common mode, an AC ground
VOUT VOUTS 0 0.32
ROUTP VOUTS OUTP 1m
ROUTN VOUTS OUTN 1m

* one mixer's half of the core's shared gm reference diode
XMREF IBM IBM 0 0 sg13_lv_nmos w=1.34u l=0.25u ng=1     ; one 1.34 um unit for this mixer's 20 uA, 1/15 of each gm device
XMIX RFP RFN LOP LON OUTP OUTN VBLOP VBLON VTRIM IBM EN VDDM 0 0 gilbert

* test current into each gm node
ICGP 0 xmix.gmp dc 0 ac 0
ICGN 0 xmix.gmn dc 0 ac 0

.control
set num_threads=1
op
echo "gm_drain_p_v = $&v(xmix.gmp)"
echo "gm_drain_n_v = $&v(xmix.gmn)"
alter @icgp[acmag] = 1
ac lin 1 1571.42e6 1571.42e6
let cp = imag(1/v(xmix.gmp))/(2*pi*1571.42e6)*1e15
echo "gm_node_p_ff = $&cp"
set cap_p = "$&cp"
alter @icgp[acmag] = 0
alter @icgn[acmag] = 1
ac lin 1 1571.42e6 1571.42e6
let cn = imag(1/v(xmix.gmn))/(2*pi*1571.42e6)*1e15
echo "gm_node_n_ff = $&cn"
let worst = cn
if $cap_p > cn
  let worst = $cap_p
end
echo "gm_node_cap_ff = $&worst"
.endc
.end

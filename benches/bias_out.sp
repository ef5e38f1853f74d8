Bias outputs alone against their design currents

* supply, reference and control pins
VDDB VDDB 0 {vdd}
IBIAS 0 IBIAS 10u
RIBIAS IBIAS 0 100meg
VEN ENS 0 {vdd}
REN ENS EN 1k
VTS TSS 0 0
RTS TSS TESTON 1k
ITEST 0 ITEST 10u
RITEST ITEST 0 100meg

XBIAS IBIAS EN TESTON ITEST IB_LNA IB_BAL IB_MIXI IB_MIXQ IB_TIAI IB_TIAQ VCM VBLOP VBLON
+ ITPI ITNI ITPQ ITNQ VDDB 0 bias

* block reference diodes, each through an ammeter
VALNA IB_LNA DLNA 0
XDLNA DLNA DLNA 0 0 sg13_lv_nmos w=5u l=0.13u
VABAL IB_BAL DBAL 0
XDBAL DBAL DBAL 0 0 sg13_lv_nmos w=1.45u l=0.13u
VAMIXI IB_MIXI DMIXI 0
XDMIXI DMIXI DMIXI 0 0 sg13_lv_nmos w=1.34u l=0.25u
VAMIXQ IB_MIXQ DMIXQ 0
XDMIXQ DMIXQ DMIXQ 0 0 sg13_lv_nmos w=1.34u l=0.25u
VATIAI IB_TIAI DTIAI 0
XDTIAI DTIAI DTIAI 0 0 sg13_lv_nmos w=8u l=0.5u ng=2
VATIAQ IB_TIAQ DTIAQ 0
XDTIAQ DTIAQ DTIAQ 0 0 sg13_lv_nmos w=8u l=0.5u ng=2

* TIA virtual grounds held at the input common mode, each through an ammeter
VTPI ITPI 0 0.32
VTNI ITNI 0 0.32
VTPQ ITPQ 0 0.32
VTNQ ITNQ 0 0.32

* LO gate-return lines into the switches' 10 kohm returns
RBLOP VBLOP 0 100meg
RBLON VBLON 0 100meg

.control
set num_threads=1
op
let supply = v(VDDB)
set supply = "$&supply"

* active mode: block currents and the common mode
let ilna = i(VALNA)*1e6
let ibal = i(VABAL)*1e6
let imixi = i(VAMIXI)*1e6
let imixq = i(VAMIXQ)*1e6
let itiai = i(VATIAI)*1e6
let itiaq = i(VATIAQ)*1e6
echo "ib_lna_ua = $&ilna"
echo "ib_bal_ua = $&ibal"
echo "ib_mixi_ua = $&imixi"
echo "ib_mixq_ua = $&imixq"
echo "ib_tiai_ua = $&itiai"
echo "ib_tiaq_ua = $&itiaq"
echo "vcm_v = $&v(VCM)"
echo "vblop_v = $&v(VBLOP)"
echo "vblon_v = $&v(VBLON)"

* largest error of the block currents against their design: 180 uA to the LNA, 20 uA to each other block
let worst = 0
let error = abs(ilna/180 - 1)*100
if error > worst
  let worst = error
end
let error = abs(ibal/20 - 1)*100
if error > worst
  let worst = error
end
let error = abs(imixi/20 - 1)*100
if error > worst
  let worst = error
end
let error = abs(imixq/20 - 1)*100
if error > worst
  let worst = error
end
let error = abs(itiai/20 - 1)*100
if error > worst
  let worst = error
end
let error = abs(itiaq/20 - 1)*100
if error > worst
  let worst = error
end
echo "bias_error_max_pct = $&worst"

* test mode: the injectors into the virtual grounds, 10 uA each at 10 uA of ITEST
alter VTS dc = $supply
op
let itpi = i(VTPI)*1e6
let itni = i(VTNI)*1e6
let itpq = i(VTPQ)*1e6
let itnq = i(VTNQ)*1e6
echo "it_pi_ua = $&itpi"
echo "it_ni_ua = $&itni"
echo "it_pq_ua = $&itpq"
echo "it_nq_ua = $&itnq"

.endc
.end

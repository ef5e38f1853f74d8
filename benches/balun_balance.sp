Balun output balance alone, drawn core with its source inductor

.include $ROOT/circuit/balun_core.spice
.include $ROOT/circuit/balun.spice

* supply and the replica's design current
VBAL vddbal 0 {vdd}
IBB 0 ibb 20u

* enable from logic with a driver resistance
VON on_drive 0 {vdd}
RON on_drive on 1k

* RF from a source near the LNA tank's loss resistance
VS port 0 dc 0 ac 1
RS port in 500

XBAL in outp outn ibb on vddbal 0 balun

* mixer gm gates, I and Q, on each output
XCP1 outp gp1 cap_cmim w=25.7u l=25.7u
XCP2 outp gp2 cap_cmim w=25.7u l=25.7u
XCN1 outn gn1 cap_cmim w=25.7u l=25.7u
XCN2 outn gn2 cap_cmim w=25.7u l=25.7u
CGP1 gp1 0 40f
CGP2 gp2 0 40f
CGN1 gn1 0 40f
CGN2 gn2 0 40f
RGP1 gp1 0 100k
RGP2 gp2 0 100k
RGN1 gn1 0 100k
RGN2 gn2 0 100k

.control
set num_threads=1
op
let idd = -i(VBAL)*1e3
echo "balun_idd_ma = $&idd"

* outputs against each other at the band centre
ac lin 1 1575.42e6 1575.42e6
let ratio = v(outp)/v(outn)
let balance_db = db(ratio)
let phase_deg = cph(ratio)*180/pi
let balance_deg = phase_deg - 180
if phase_deg < 0
  let balance_deg = phase_deg + 180
end
let gain = (v(outp)-v(outn))/v(in)
let gain_db = db(gain)
let outp_db = db(v(outp)/v(in))
let outn_db = db(v(outn)/v(in))
echo "balun_outp_db = $&outp_db"
echo "balun_outn_db = $&outn_db"
echo "balun_gain_db = $&gain_db"
echo "balun_balance_db = $&balance_db"
echo "balun_balance_deg = $&balance_deg"
.endc
.end

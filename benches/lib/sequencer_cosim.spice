* Sequencer RTL through d_cosim
.subckt sequencer EN TEST TCLK LINEAR G0 G1 G2 G3 C0 C1 C2 C3 LNAON LNALIN TESTON VDDD VSS

* Sample the pins at half supply
aadc [%vd(LINEAR VSS) %vd(G3 VSS) %vd(G2 VSS) %vd(G1 VSS) %vd(G0 VSS) %vd(TCLK VSS) %vd(TEST VSS)
+ %vd(EN VSS)] [linear_d g3_d g2_d g1_d g0_d tclk_d test_d en_d] sequencer_adc
.model sequencer_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* Run the RTL, compiled by Verilator
* Bits go to the vectors most significant first: in[7:0] = {LINEAR, GAIN[3:0], TCLK, TEST, EN},
* out[6:0] = {CODE[3:0], LNALIN, LNAON, TESTON}.
acosim [linear_d g3_d g2_d g1_d g0_d tclk_d test_d en_d] [c3_d c2_d c1_d c0_d lnalin_d lnaon_d teston_d]
+ sequencer_rtl
* Give the outputs a clock-to-output estimate of 150 ps; d_cosim would add 1 ns.
.model sequencer_rtl d_cosim simulation="$ROOT/build/cosim/sequencer.so" delay=150p

* Convert with real edges
adac [c3_d c2_d c1_d c0_d lnalin_d lnaon_d teston_d] [%vd(c3_a VSS) %vd(c2_a VSS) %vd(c1_a VSS)
+ %vd(c0_a VSS) %vd(lnalin_a VSS) %vd(lnaon_a VSS) %vd(teston_a VSS)] sequencer_dac
.model sequencer_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* Drive the pins from the kit's cells
xbuf_c3 C3 c3_a VDDD VSS sg13g2_buf_2 ; kit buffer, 20 fF code-line load
xbuf_c2 C2 c2_a VDDD VSS sg13g2_buf_2 ; kit buffer, 20 fF code-line load
xbuf_c1 C1 c1_a VDDD VSS sg13g2_buf_2 ; kit buffer, 20 fF code-line load
xbuf_c0 C0 c0_a VDDD VSS sg13g2_buf_2 ; kit buffer, 20 fF code-line load
xbuf_lnaon LNAON lnaon_a VDDD VSS sg13g2_buf_2 ; kit buffer, enable-line load
xbuf_lnalin LNALIN lnalin_a VDDD VSS sg13g2_buf_2 ; kit buffer, mode-line load
xbuf_teston TESTON teston_a VDDD VSS sg13g2_buf_2 ; kit buffer, enable-line load
.ends sequencer

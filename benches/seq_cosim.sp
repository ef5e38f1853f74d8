Sequencer cosimulation check
* Not a bench of the sign-off. To run it alone, in a folder of its own: replace $ROOT and $PDK_ROOT by
* their paths, define vdd (.param vdd=1.2), include the kit's MOS models (cornerMOSlv.lib, mos_tt) and
* load the kit's OSDI models in .spiceinit, after make cosim. The last line printed is seq_cosim_errors.
.include $ROOT/benches/lib/sequencer_cosim.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Supply
vddd vddd 0 {vdd}

* Tester clock, 1 MHz, rising edges on whole microseconds
vtclk tclk_src 0 pulse(0 {vdd} 0 100p 100p 499.9n 1u)
rtclk tclk_src tclk 1k

* Enable: power-down, on at 0.5 us, off at 27.2 us
ven en_src 0 pwl(0 0 0.5u 0 0.5001u {vdd} 27.2u {vdd} 27.2001u 0)
ren en_src en 1k

* Test: first entry with TCLK high, second with TCLK low
vtest test_src 0 pwl(0 0 5.3u 0 5.3001u {vdd} 23.2u {vdd} 23.2001u 0 23.7u 0 23.7001u {vdd})
rtest test_src test 1k

* Linear mode: high in power-down, then low, high from 2.5 us through the test entry, toggling in test
* mode (at 10 us with a TCLK rising edge, at 12.5 us with a falling one), high again for the short normal
* mode at 23.2 us and into the final power-down
vlinear linear_src 0 pwl(0 {vdd} 0.3u {vdd} 0.3001u 0 2.5u 0 2.5001u {vdd}
+ 7.2u {vdd} 7.2001u 0 8.7u 0 8.7001u {vdd} 10u {vdd} 10.0001u 0 12.5u 0 12.5001u {vdd}
+ 14.3u {vdd} 14.3001u 0 15.9u 0 15.9001u {vdd} 17.05u {vdd} 17.0501u 0 18.6u 0 18.6001u {vdd}
+ 20u {vdd} 20.0001u 0 21.4u 0 21.4001u {vdd} 26u {vdd} 26.0001u 0 26.8u 0 26.8001u {vdd})
rlinear linear_src linear 1k

* Gain pins count up every 250 ns from 1 us
vg0 g0_src 0 pulse(0 {vdd} 1.25u 100p 100p 249.9n 0.5u)
vg1 g1_src 0 pulse(0 {vdd} 1.5u 100p 100p 499.9n 1u)
vg2 g2_src 0 pulse(0 {vdd} 2u 100p 100p 999.9n 2u)
vg3 g3_src 0 pulse(0 {vdd} 3u 100p 100p 1999.9n 4u)
rg0 g0_src g0 1k
rg1 g1_src g1 1k
rg2 g2_src g2 1k
rg3 g3_src g3 1k

xseq en test tclk linear g0 g1 g2 g3 c0 c1 c2 c3 lnaon lnalin teston vddd 0 sequencer

* Output loads
cl_c0 c0 0 20f
cl_c1 c1 0 20f
cl_c2 c2 0 20f
cl_c3 c3 0 20f
cl_lnaon lnaon 0 20f
cl_lnalin lnalin 0 20f
cl_teston teston 0 20f

.control
set num_threads=1
save v(c0) v(c1) v(c2) v(c3) v(lnaon) v(lnalin) v(teston) v(vddd)
tran 1n 28u
linearize v(c0) v(c1) v(c2) v(c3) v(lnaon) v(lnalin) v(teston) v(vddd)

* Sample the outputs mid-period
compose sample_time values 0.25u 0.75u 1.125u 1.375u 1.625u 1.875u 2.125u 2.375u 2.625u 2.875u 3.125u 3.375u
+ 3.625u 3.875u 4.125u 4.375u 4.625u 4.875u 6.5u 7.5u 8.5u 9.5u 10.5u 11.5u
+ 12.5u 13.5u 14.5u 15.5u 16.5u 17.5u 18.5u 19.5u 20.5u 21.5u 22.5u 23.375u
+ 23.85u 24.5u 25.5u 26.5u 27.5u
compose code_wanted values 0 0 0 1 2 3 4 5 6 7 8 9
+ 10 11 12 13 14 15 0 1 2 3 4 5
+ 6 7 8 9 10 11 12 13 14 15 0 9
+ 0 0 1 2 0
compose lnaon_wanted values 0 1 1 1 1 1 1 1 1 1 1 1
+ 1 1 1 1 1 1 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 1
+ 0 0 0 0 0
compose lnalin_wanted values 0 0 0 0 0 0 0 0 1 1 1 1
+ 1 1 1 1 1 1 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 1
+ 0 0 0 0 0
compose teston_wanted values 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 1 1 1 1 1 1
+ 1 1 1 1 1 1 1 1 1 1 1 0
+ 1 1 1 1 0

* Compare each sample; a mismatch prints code, LNAON, LNALIN and TESTON, then the wanted ones
let errors = 0
let k = 0
let samples = length(sample_time)
while k lt samples
  let i = floor(sample_time[k] / 1n + 0.5)
  let half = v(vddd)[i] / 2
  let code = (v(c0)[i] gt half) + 2 * (v(c1)[i] gt half) + 4 * (v(c2)[i] gt half) + 8 * (v(c3)[i] gt half)
  let lna = v(lnaon)[i] gt half
  let lin = v(lnalin)[i] gt half
  let tst = v(teston)[i] gt half
  let wrong = (code ne code_wanted[k]) + (lna ne lnaon_wanted[k]) + (lin ne lnalin_wanted[k])
  let wrong = wrong + (tst ne teston_wanted[k])
  if wrong gt 0
    let errors = errors + 1
    let at_us = sample_time[k] * 1e6
    let want_code = code_wanted[k]
    let want_lna = lnaon_wanted[k]
    let want_lin = lnalin_wanted[k]
    let want_tst = teston_wanted[k]
    echo "mismatch at $&at_us us: $&code $&lna $&lin $&tst, wanted $&want_code $&want_lna $&want_lin $&want_tst"
  end
  let k = k + 1
end
echo "checked $&samples samples"
echo "seq_cosim_errors = $&errors"
.endc
.end

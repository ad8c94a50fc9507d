* supply: power of the whole SCULL macro, woken at every gain code

.include ../spice/scull.spice
.include macro_fixture.spice

* EN rises at 100 ns. Power is the mean from 0.75 to 0.95 us after it, once
* READY is high and the current has settled.
Vclk   clk_in   0  pulse(0 {vdd} 0 1n 1n 14.625n 31.25n)
Ven    en_in    0  pwl(0 0 100n 0 101n {vdd})
Vgain0 gain0_in 0  0
Vgain1 gain1_in 0  0
Vgain2 gain2_in 0  0
Vgain3 gain3_in 0  0

* 50 Ohm source and load
Rsource rfin  0  50
Rload   rfout 0  50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit0 = $code - 2*floor($code/2)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit2 = floor($code/4) - 2*floor($code/8)
  let bit3 = floor($code/8)
  alter vgain0 dc = bit0*vsup
  alter vgain1 dc = bit1*vsup
  alter vgain2 dc = bit2*vsup
  alter vgain3 dc = bit3*vsup

  tran 1n 1.1u 0 10n
  wrdata supply_{$code}.txt v(supply) v(en) v(ready) i(vmeter_a) i(vmeter_d) i(vmeter_r)
  destroy all
end
.endc

.end

* Wake-up from power-down, and the settled conversion after it
.include circuits/adc_core.spice
.include benches/include/macro.spice
.include benches/include/ctrl_cosim.spice

* PD released at 1 us, CLK stopped until then, START high from 5 us after release
.param vin=0.49 pd0=1 tpd=1u tclk=1u trst=0.1u tstart=5.95u tstop=40u
.param trim4=1 trim3=0 trim2=0 trim1=0 trim0=0

.control

* Near full scale
save drdy dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11
tran 1n 36.8u 0 2n
meas tran full_t_drdy1 when v(drdy)=0.5 rise=1
meas tran full_t_drdy2 when v(drdy)=0.5 rise=2
let t_read1 = full_t_drdy1 + 50n
let t_read2 = full_t_drdy2 + 50n
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11
  meas tran full_woken_$bit find v(dout$bit) at=$&t_read1
  meas tran full_settled_$bit find v(dout$bit) at=$&t_read2
end
let vin_now = @vinp[dc] - @vinn[dc]
echo "full_vin = $&vin_now"
destroy all

* Near zero, where the transfers alternate between +Vrc and -Vrc
alterparam vin=0.0011
reset
save drdy dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11
tran 1n 36.8u 0 2n
meas tran zero_t_drdy1 when v(drdy)=0.5 rise=1
meas tran zero_t_drdy2 when v(drdy)=0.5 rise=2
let t_read1 = zero_t_drdy1 + 50n
let t_read2 = zero_t_drdy2 + 50n
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11
  meas tran zero_woken_$bit find v(dout$bit) at=$&t_read1
  meas tran zero_settled_$bit find v(dout$bit) at=$&t_read2
end
let vin_now = @vinp[dc] - @vinn[dc]
echo "zero_vin = $&vin_now"
destroy all
.endc
.end

ebewellbias model: noise current of each block into its held ports
.include point.spice

.include cut.sp

* 1 V per A: each port's short-circuit noise current as a voltage
hamp sense_amp 0 vamp 1
hdrv sense_drv 0 vdrv 1
hgate sense_gate 0 vgate 1
hpass sense_pass 0 vpass 1
hdiv sense_div 0 vdiv 1

* sums of two, for the cross spectra that the bias block's noise makes
hpair_amp_drv sense_amp_drv 0 poly(2) vamp vdrv 0 1 1
hpair_amp_gate sense_amp_gate 0 poly(2) vamp vgate 0 1 1
hpair_amp_pass sense_amp_pass 0 poly(2) vamp vpass 0 1 1
hpair_amp_div sense_amp_div 0 poly(2) vamp vdiv 0 1 1
hpair_drv_gate sense_drv_gate 0 poly(2) vdrv vgate 0 1 1
hpair_drv_pass sense_drv_pass 0 poly(2) vdrv vpass 0 1 1
hpair_drv_div sense_drv_div 0 poly(2) vdrv vdiv 0 1 1
hpair_gate_pass sense_gate_pass 0 poly(2) vgate vpass 0 1 1
hpair_gate_div sense_gate_div 0 poly(2) vgate vdiv 0 1 1
hpair_pass_div sense_pass_div 0 poly(2) vpass vdiv 0 1 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
foreach port amp drv gate pass div amp_drv amp_gate amp_pass amp_div drv_gate drv_pass drv_div gate_pass gate_div pass_div
  noise v(sense_{$port}) vvdd dec 10 10 1meg
  setplot previous
  let density = onoise_spectrum
  wrdata noise_{$port}.txt density
  setplot const
end
.endc
.end

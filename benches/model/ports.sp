ebewellbias model: each block at its ports, loop cut at IOUT and VOUT, GATE held
.include point.spice

* IOUT and VOUT are split, one side a block, each side held at the
* operating point, so each source's current belongs to one block.
* GATE is held from VNEG, so the VNEG run moves it with VNEG.
.include cut.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
op
let run_mv = (v(RUN) - v(VNEG))*1000
let iout_balance_na = (i(vamp) + i(vdrv))*1e9
let iout_ua = abs(i(vamp))*1e6
print run_mv iout_balance_na iout_ua

* one unit source at a time: the block currents are the columns of Y
foreach source vamp vdrv vgate vpass vdiv vvneg vvdd
  alter @{$source}[acmag] = 1
  ac dec 20 10 100meg
  let amp_re = real(i(vamp))
  let amp_im = imag(i(vamp))
  let drv_re = real(i(vdrv))
  let drv_im = imag(i(vdrv))
  let gate_re = real(i(vgate))
  let gate_im = imag(i(vgate))
  let pass_re = real(i(vpass))
  let pass_im = imag(i(vpass))
  let div_re = real(i(vdiv))
  let div_im = imag(i(vdiv))
  let tap_re = real(v(TAP))
  let tap_im = imag(v(TAP))
  wrdata ports_{$source}.txt amp_re amp_im drv_re drv_im gate_re gate_im pass_re pass_im div_re div_im tap_re tap_im
  alter @{$source}[acmag] = 0
end
.endc
.end

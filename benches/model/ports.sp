ebewellbias model: each block at its ports, loop cut at IOUT and VOUT, GATE held
.include point.spice

* IOUT and VOUT are split, one side a block, each side held at the
* operating point, so each source's current belongs to one block.
* GATE is held from VNEG, so the VNEG run moves it with VNEG.
vvdd VDD 0 dc {vdd} ac 0
vvneg VNEG 0 dc {vneg} ac 0
vvref vref_source 0 0.6
rvref vref_source VREF 1k
vvsub VSUB 0 0

xbias VDD 0 VSUB PBIAS PCAS NCAS PBIAS5 PCAS5 bias
xamp VDD 0 VSUB PBIAS PCAS NCAS TAP IOUT_A NWELL error_amp
xdriver VDD VNEG 0 VSUB PBIAS5 PCAS5 IOUT_D GATE ICAS PARK RUN BIAS_OK gate_driver
xpass VOUT_P GATE VNEG 0 VSUB ICAS PARK RUN BIAS_OK pass_device
xdivider VREF TAP VOUT_D 0 VSUB divider
xwells VDD 0 VNEG VSUB GATE VOUT_P wells

* route estimates of the divider nets, as in spice/core.spice
cwire_ref VREF 0 6f
cwire_tap TAP 0 6f
cwire_out VOUT_D 0 6f

vamp IOUT_A 0 dc {v_iout} ac 0
vdrv IOUT_D 0 dc {v_iout} ac 0
vgate GATE VNEG dc {v_gate} ac 0
vpass VOUT_P 0 dc {v_out} ac 0
vdiv VOUT_D 0 dc {v_out} ac 0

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

FlexCode current core (bias, source array and trim DACs) with the half nodes held

* The loose trim DACs below are the schematic leaf cells, fed by their own copy of the bias, since
* vcas stays inside the drawn core. Both copies run from avdd_copy, so bias_ua is the core's alone.
.include $ROOT/build/layout/bias.spice
.include $ROOT/build/layout/trim_dac.spice

Vavdd avdd 0 {vdd}
Vavdd_copy avdd_copy 0 {vdd}
Vbit_on bit_on 0 {vdd}
Iref avdd iref 125u

* Every half node and trim output sits on one level through its own 0 V sense source.
* 0.8 V is the switch pair's common node at ss_cold, and the dc sweep below moves it.
Vhalf half 0 0.8
Vs_h1a half h1a 0
Vs_h1b half h1b 0
Vs_h2a half h2a 0
Vs_h2b half h2b 0
Vs_h3a half h3a 0
Vs_h3b half h3b 0
Vs_h4a half h4a 0
Vs_h4b half h4b 0
Vs_h5a half h5a 0
Vs_h5b half h5b 0
Vs_h6a half h6a 0
Vs_h6b half h6b 0
Vs_h7a half h7a 0
Vs_h7b half h7b 0
Vs_h8a half h8a 0
Vs_h8b half h8b 0

* trim DACs at code 16
Xarray iref bit_on 0 0 0 0 bit_on 0 0 0 0 bit_on 0 0 0 0 bit_on 0 0 0 0 bit_on 0 0 0 0 bit_on 0 0 0 0
+ h1a h1b h2a h2b h3a h3b h4a h4b h5a h5b h6a h6b h7a h7b h8a h8b avdd 0 source_array

* bias copy on the core's gate line, which loads iref with its gates only
Xbias_copy iref vcas_copy avdd_copy 0 bias

* Loose trim DACs, one bit each and codes 0, 15 and 31. The output is held, so the bits add
* exactly and every step follows from the single-bit currents.
Xdac_bit0 0 0 0 0 bit_on iref vcas_copy out_bit0 avdd_copy 0 trim_dac
Vs_bit0 half out_bit0 0
Xdac_bit1 0 0 0 bit_on 0 iref vcas_copy out_bit1 avdd_copy 0 trim_dac
Vs_bit1 half out_bit1 0
Xdac_bit2 0 0 bit_on 0 0 iref vcas_copy out_bit2 avdd_copy 0 trim_dac
Vs_bit2 half out_bit2 0
Xdac_bit3 0 bit_on 0 0 0 iref vcas_copy out_bit3 avdd_copy 0 trim_dac
Vs_bit3 half out_bit3 0
Xdac_bit4 bit_on 0 0 0 0 iref vcas_copy out_bit4 avdd_copy 0 trim_dac
Vs_bit4 half out_bit4 0
Xdac_code0 0 0 0 0 0 iref vcas_copy out_code0 avdd_copy 0 trim_dac
Vs_code0 half out_code0 0
Xdac_code15 0 bit_on bit_on bit_on bit_on iref vcas_copy out_code15 avdd_copy 0 trim_dac
Vs_code15 half out_code15 0
Xdac_code31 bit_on bit_on bit_on bit_on bit_on iref vcas_copy out_code31 avdd_copy 0 trim_dac
Vs_code31 half out_code31 0

.control
op

* half currents, array total and bias
let h1a_ua = i(vs_h1a) * 1e6
let h1b_ua = i(vs_h1b) * 1e6
let h2a_ua = i(vs_h2a) * 1e6
let h2b_ua = i(vs_h2b) * 1e6
let h3a_ua = i(vs_h3a) * 1e6
let h3b_ua = i(vs_h3b) * 1e6
let h4a_ua = i(vs_h4a) * 1e6
let h4b_ua = i(vs_h4b) * 1e6
let h5a_ua = i(vs_h5a) * 1e6
let h5b_ua = i(vs_h5b) * 1e6
let h6a_ua = i(vs_h6a) * 1e6
let h6b_ua = i(vs_h6b) * 1e6
let h7a_ua = i(vs_h7a) * 1e6
let h7b_ua = i(vs_h7b) * 1e6
let h8a_ua = i(vs_h8a) * 1e6
let h8b_ua = i(vs_h8b) * 1e6
print h1a_ua h1b_ua h2a_ua h2b_ua h3a_ua h3b_ua h4a_ua h4b_ua
print h5a_ua h5b_ua h6a_ua h6b_ua h7a_ua h7b_ua h8a_ua h8b_ua
let array_ma = (i(vs_h1a) + i(vs_h1b) + i(vs_h2a) + i(vs_h2b) + i(vs_h3a) + i(vs_h3b) + i(vs_h4a) + i(vs_h4b) + i(vs_h5a) + i(vs_h5b) + i(vs_h6a) + i(vs_h6b) + i(vs_h7a) + i(vs_h7b) + i(vs_h8a) + i(vs_h8b)) * 1e3
let unit_error_pct = (i(vs_h7a) / 15.625e-6 - 1) * 100
let vb_v = v(iref)
let vcas_v = v(xarray.vcas)
let vcas_copy_v = v(vcas_copy)
let iref_v = v(iref)
* avdd feeds iref, the level-shift branch and the trim gate inverters of the core
let bias_ua = i(vavdd) * -1e6
let bias_mw = bias_ua * v(avdd) * 1e-3
print array_ma unit_error_pct vb_v vcas_v vcas_copy_v iref_v bias_ua bias_mw

* Saturation margins, vds - vdsat. The extracted core renumbers its devices, so its units are
* read through exact copies on the same vb, vcas and drain level: the unit cells of the loose trim
* DACs (bits 3 and 4) for the units and bit 2 for the half cells of stage 8. A reference unit has
* its drain on vb, so its source sits where a unit's does and its cascode keeps vb less that level.
let unit_source_margin_v = 10
foreach dev xdac_bit4.xms4a xdac_bit4.xms4b xdac_bit3.xms3 xdac_code31.xms4a xdac_code31.xms4b xdac_code31.xms3
  let margin = @m.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
  if margin < unit_source_margin_v
    let unit_source_margin_v = margin
  end
end
let unit_cascode_margin_v = 10
foreach dev xdac_bit4.xmc4a xdac_bit4.xmc4b xdac_bit3.xmc3 xdac_code31.xmc4a xdac_code31.xmc4b xdac_code31.xmc3
  let margin = @m.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
  if margin < unit_cascode_margin_v
    let unit_cascode_margin_v = margin
  end
end
let half_source_margin_v = @m.xdac_bit2.xms2.msky130_fd_pr__nfet_01v8[vds] - @m.xdac_bit2.xms2.msky130_fd_pr__nfet_01v8[vdsat]
let half_cascode_margin_v = @m.xdac_bit2.xmc2.msky130_fd_pr__nfet_01v8[vds] - @m.xdac_bit2.xmc2.msky130_fd_pr__nfet_01v8[vdsat]
let reference_cascode_margin_v = v(iref) - v(half) + unit_cascode_margin_v
print unit_source_margin_v unit_cascode_margin_v half_source_margin_v half_cascode_margin_v
print reference_cascode_margin_v
let source_margin_v = min(unit_source_margin_v, half_source_margin_v)
let cascode_margin_v = min(min(unit_cascode_margin_v, half_cascode_margin_v), reference_cascode_margin_v)
print source_margin_v cascode_margin_v

* trim DAC in steps of u/8
let step = 15.625e-6 / 8
let trim_code0_ua = i(vs_code0) * 1e6
let trim_code15_ua = i(vs_code15) * 1e6
let trim_code16_ua = i(vs_bit4) * 1e6
let trim_code31_ua = i(vs_code31) * 1e6
let trim_bit0_ua = i(vs_bit0) * 1e6
let trim_bit1_ua = i(vs_bit1) * 1e6
let trim_bit2_ua = i(vs_bit2) * 1e6
let trim_bit3_ua = i(vs_bit3) * 1e6
let trim_bit4_ua = i(vs_bit4) * 1e6
print trim_code0_ua trim_code15_ua trim_code16_ua trim_code31_ua
print trim_bit0_ua trim_bit1_ua trim_bit2_ua trim_bit3_ua trim_bit4_ua
let leak = i(vs_code0)
let trim_bit0_steps = (i(vs_bit0) - leak) / step
let trim_bit1_steps = (i(vs_bit1) - leak) / step
let trim_bit2_steps = (i(vs_bit2) - leak) / step
let trim_bit3_steps = (i(vs_bit3) - leak) / step
let trim_bit4_steps = (i(vs_bit4) - leak) / step
print trim_bit0_steps trim_bit1_steps trim_bit2_steps trim_bit3_steps trim_bit4_steps

* The step into code 2^k turns bit k on and every lower bit off, and every other step is one
* of these five.
let trim_step1 = trim_bit0_steps
let trim_step2 = trim_bit1_steps - trim_bit0_steps
let trim_step4 = trim_bit2_steps - trim_bit1_steps - trim_bit0_steps
let trim_step8 = trim_bit3_steps - trim_bit2_steps - trim_bit1_steps - trim_bit0_steps
let trim_step16 = trim_bit4_steps - trim_bit3_steps - trim_bit2_steps - trim_bit1_steps - trim_bit0_steps
let trim_step_min = min(min(min(trim_step1, trim_step2), min(trim_step4, trim_step8)), trim_step16)
let trim_step_max = max(max(max(trim_step1, trim_step2), max(trim_step4, trim_step8)), trim_step16)
let trim_range_u = (i(vs_code31) - leak) / 15.625e-6
let trim_code16_error_steps = (i(vs_bit4) - 2 * 15.625e-6) / step
let trim_code15_error_steps = (i(vs_code15) - 2 * 15.625e-6) / step
print trim_step1 trim_step2 trim_step4 trim_step8 trim_step16
print trim_step_min trim_step_max trim_range_u trim_code15_error_steps trim_code16_error_steps

* array current against the half-node level
dc vhalf 0.4 1.2 0.05
let total = (i(vs_h1a) + i(vs_h1b) + i(vs_h2a) + i(vs_h2b) + i(vs_h3a) + i(vs_h3b) + i(vs_h4a) + i(vs_h4b) + i(vs_h5a) + i(vs_h5b) + i(vs_h6a) + i(vs_h6b) + i(vs_h7a) + i(vs_h7b) + i(vs_h8a) + i(vs_h8b)) * 1e3
let unit = i(vs_h7a) * 1e6
meas dc array_ma_0v5 find total at=0.5
meas dc array_ma_0v6 find total at=0.6
meas dc array_ma_0v7 find total at=0.7
meas dc array_ma_0v8 find total at=0.8
meas dc array_ma_1v0 find total at=1.0
meas dc array_ma_1v2 find total at=1.2
meas dc unit_ua_0v5 find unit at=0.5
meas dc unit_ua_1v2 find unit at=1.2
let array_sensitivity_pct_per_v = (array_ma_1v2 - array_ma_0v6) / array_ma_0v8 / 0.6 * 100
print array_sensitivity_pct_per_v
.endc

.end

carrier-lna calibration: search, hold, core gm times RS, supply power
.include frame.spice

* typical gm x RS without mismatch, from this bench at the typical corner on the extracted core
.param gmr_typical=1.7558
.csparam vsupply={vdd}
.csparam period={tclk}
.csparam gmr_ref={gmr_typical}
.csparam iref_value={10u*iref_scale}

.control
* SEARCH
* at reltol 1e-3, which halves the time of this transient; the hold goes back to 1e-4
option reltol=1e-3
tran 0.2n 1.1u
option reltol=1e-4
let vhalf = vsupply/2
meas tran t_release when v(rst_n)=$&vhalf rise=1
meas tran t_done when v(done)=$&vhalf rise=1
let done_cycles = ceil((t_done - t_release)/period)
meas tran v_code0 find v(code0) at=1.05u
meas tran v_code1 find v(code1) at=1.05u
meas tran v_code2 find v(code2) at=1.05u
meas tran v_code3 find v(code3) at=1.05u
meas tran v_code4 find v(code4) at=1.05u
meas tran v_code5 find v(code5) at=1.05u
let code = (v_code0 gt vhalf) + 2*(v_code1 gt vhalf) + 4*(v_code2 gt vhalf) + 8*(v_code3 gt vhalf) + 16*(v_code4 gt vhalf) + 32*(v_code5 gt vhalf)
meas tran i_supply avg i(vdd) from=1.0u to=1.1u
* the bench's IREF source draws from the same supply, so it is taken out
let power_mw = (-i_supply - iref_value)*vsupply*1e3
print done_cycles code power_mw
set code_found = $&code

* HOLD
* a failed operating point must fail the run, not fall back to a transient one
optran 1 1 1 0 0 0
alterparam hold=1
alterparam held_code=$code_found
reset
op
let vhalf = vsupply/2
let code_held = (v(code0) gt vhalf) + 2*(v(code1) gt vhalf) + 4*(v(code2) gt vhalf) + 8*(v(code3) gt vhalf) + 16*(v(code4) gt vhalf) + 32*(v(code5) gt vhalf)
print code_held
if code_held ne $code_found
  echo ERROR: the held code differs from the searched code
end
let r_rs = 0.1/(-i(vrsref))
set r_rs_value = $&r_rs

* HEADROOM
* Schematic devices of the DAC give vds - vdsat from the model (both as magnitudes). The drawn core's devices
* are renumbered by extraction, so their margin is vds less 2 Id/gm, M1's overdrive from
* its measured current and gm. M2 and MBC run at half M1's current density, so M1's
* overdrive overstates theirs.
let sink_margin = @n.xdut.xdac.xmbit5.nsg13_lv_nmos[vds] - @n.xdut.xdac.xmbit5.nsg13_lv_nmos[vdss]
let copy_margin = @n.xdut.xdac.xmcore1.nsg13_lv_pmos[vds] - @n.xdut.xdac.xmcore1.nsg13_lv_pmos[vdss]
print sink_margin copy_margin
* M1's current through Ld's series loss; the 0.3 % through Rdq is left out
let i_m1 = (v(xdut.xld.mid) - v(xdut.d))/@r.xdut.xld.r1[resistance]
let vds_m1 = v(xdut.xcore.x) - v(xdut.s)
let vds_m2 = v(xdut.d) - v(xdut.xcore.x)
let vds_mb = v(xdut.xcore.xb1) - v(xdut.xcore.sb1)
let vds_mbc = v(xdut.icore) - v(xdut.xcore.xb1)
set i_m1_value = $&i_m1
set vds_m1_value = $&vds_m1
set vds_m2_value = $&vds_m2
set vds_mb_value = $&vds_mb
set vds_mbc_value = $&vds_mbc
let vcas = v(xdut.vcas)
print vcas

* CORE GM AT 10 MHZ
alter vs1 acmag=1
ac lin 1 10meg 10meg
let i_drain = (v(xdut.xld.mid) - v(xdut.d))/@r.xdut.xld.r1[resistance]
let gm_core = mag(i_drain)/mag(v(xdut.g) - v(xdut.s))
let gmr = gm_core*$r_rs_value
let gmr_dev_pct = (gmr/gmr_ref - 1)*100
print gm_core gmr gmr_dev_pct

let overdrive = 2*$i_m1_value/gm_core
let m1_margin = $vds_m1_value - overdrive
let m2_margin = $vds_m2_value - overdrive
let mb_margin = $vds_mb_value - overdrive
let mbc_margin = $vds_mbc_value - overdrive
print overdrive m1_margin m2_margin mb_margin mbc_margin
.endc
.end

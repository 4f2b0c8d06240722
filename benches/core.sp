* core: the core current over temperature and supply (row core_current), the start-up branch's residual
* into the core and the core current's change between the supply ends (review DR3)
* tacora_sense loaded by its next stages: both muxes (test mux off), the comparator's bias diode on ICMP,
* the ramp node held at mid-ramp (0.4 V) as a DC condition. The current is read on ICMP, the unit copy.
.param vdd=1.2
vdda vdda 0 {vdd}
vten ten 0 0
xs vdda 0 ten vptat vntc vramp icmp_s itst tacora_sense
vicmp icmp_s icmp 0
xc vdda 0 vramp vth icmp cmpo tacora_cmp
xm vdda 0 vptat vntc 0 vth tacora_mux
xt vdda 0 vptat vntc itst ten 0 0 atest tacora_tmux
vramp vramp 0 0.4
ratest atest 0 10g
catest atest 0 10p
.control
op
let i_core_na = i(vicmp)*1e9
print i_core_na
set inom = $&i_core_na
* the start-up's residual stray current into the core once released (plan: at most 50 pA at fast, 70 C):
* the injections into G1 and VGD and the mirror-gate pull-down, added
let res_g1_pa = abs(@n.xs.xmsu2.nsg13_lv_nmos[ids])*1e12
let res_vgd_pa = abs(@n.xs.xmsu5.nsg13_lv_nmos[ids])*1e12
let res_vpg_pa = abs(@n.xs.xmsu6.nsg13_lv_nmos[ids])*1e12
print res_g1_pa res_vgd_pa res_vpg_pa
let startup_res_pa = res_g1_pa + res_vgd_pa + res_vpg_pa
print startup_res_pa
* the core current's change between the supply ends, in percent (plan: under 0.13 %)
alter vdda dc=1.08
op
let i_lo = i(vicmp)*1e9
set ilo = $&i_lo
alter vdda dc=1.32
op
let i_hi = i(vicmp)*1e9
let i_supply_pct = abs(i_hi - $ilo)/$inom*100
print i_supply_pct
.endc
.end

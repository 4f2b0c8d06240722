* core
.param vdd=1.2
vdda vdda 0 {vdd}
xs vdda 0 ten vptat vntc vramp icmp_s itst tacora_sense
.include loads.inc

.control
save i(vicmp)
op
let i_core_na = i(vicmp)*1e9
print i_core_na
set inom = $&i_core_na

* CURRENT AT THE SUPPLY ENDS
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

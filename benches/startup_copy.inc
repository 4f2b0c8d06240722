* ONE COPY OF THE CORE WITH THE LOADS OF TACORA_TOP
* The comparator on VTH and ICMP (its bias current read through vic), both muxes at rest, the ramp node's 2 pF
* and the tester's 10 Gohm on ATEST. Each startup deck drives the supply vdda and the enable en.
xs vdda 0 en 0 vptat vntc vramp icmp_s itst tacora_sense
vic icmp_s icmp 0
xc vdda 0 en vramp vth icmp cmpo tacora_cmp
xm vdda 0 vptat vntc 0 0 0 0 vth tacora_mux
xt vdda 0 vptat vntc itst 0 0 0 0 0 0 0 atest tacora_tmux
cr vramp 0 2p
ra atest 0 10g

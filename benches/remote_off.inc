* REMOTE HEAD POWERED DOWN
* Its held divider gate keeps VPTAT2 and VNTC2 near VSS, the worst case for the mux's off paths; ITST2 is cut.
rp2 vptat2_h 0 1g
rn2 vntc2_h 0 1g

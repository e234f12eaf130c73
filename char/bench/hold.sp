v_hs_@PIN@ n_@PIN@ n_hs_@PIN@ 0
.nodeset v(n_hs_@PIN@)=0

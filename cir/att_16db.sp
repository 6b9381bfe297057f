.subckt att_16db in out g_thru g_pad vddh vss

* THROUGH PATH
xm_thru_in in gt_in mid body_thru_in sg13_hv_nmos w=300u l=0.45u ng=30 as=57p ad=57p ps=31.4u pd=31.4u ; reference-state loss budget, L 0.45 with no DC across
xm_thru_out mid gt_out out body_thru_out sg13_hv_nmos w=300u l=0.45u ng=30 as=57p ad=57p ps=31.4u pd=31.4u ; matches the input switch
xm_thru_shunt mid gp_sh vss body_thru_shunt sg13_hv_nmos w=150u l=0.45u ng=15 as=28.5p ad=28.5p ps=25.7u pd=25.7u ; grounds the off through path for 50 dB isolation at 6 GHz

* PAD PATH
xm_pad_in in gp_in pad_a body_pad_in sg13_hv_nmos w=300u l=0.45u ng=30 as=57p ad=57p ps=31.4u pd=31.4u ; as wide as the through switches, so that on-resistance shifts cancel between the paths
xr_series_in pad_a pad_c vss rppd w=20u l=3.24u b=0 ; 1.3 times the matched arm, so that the step rises with the rppd sheet
xr_series_out pad_c pad_b vss rppd w=20u l=3.24u b=0 ; 1.3 times the matched arm, so that the step rises with the rppd sheet
xr_shunt pad_c vss vss rppd w=40u l=2.945u b=0 ; shunt arm, 0.24 dB light at 5.5 GHz in the line on the extracted core
xm_pad_out pad_b gp_out out body_pad_out sg13_hv_nmos w=300u l=0.45u ng=30 as=57p ad=57p ps=31.4u pd=31.4u ; matches the input switch
xc_pad_in pad_a vss cap_cmim w=3.275u l=3.275u ; 16.6 fF, pad state at -1.0 to -1.5 deg from 5 to 6 GHz on the extracted core
xc_pad_out pad_b vss cap_cmim w=3.275u l=3.275u ; 16.6 fF, pad state at -1.0 to -1.5 deg from 5 to 6 GHz on the extracted core

* GATE RESISTORS
xr_gt_in g_thru gt_in vss rhigh w=0.5u l=4.762u b=0 ; gate time constant about 10 ns
xr_gt_out g_thru gt_out vss rhigh w=0.5u l=4.762u b=0 ; gate time constant about 10 ns
xr_gp_sh g_pad gp_sh vss rhigh w=0.5u l=9.524u b=0 ; gate time constant under 10 ns
xr_gp_in g_pad gp_in vss rhigh w=0.5u l=4.762u b=0 ; gate time constant under 10 ns
xr_gp_out g_pad gp_out vss rhigh w=0.5u l=4.762u b=0 ; gate time constant under 10 ns

* ISOLATED WELLS
* Every switch sits in its own isolated p-well. Its ring is fed through rhigh so that the ring
* junction does not ground the body at RF. The kit's isolbox diodes also admit a false operating
* point with the well near VDDH - 9.7 V, so every body has a nodeset at 0 V and every ring one
* at the typical VDDH.
xw_thru_in body_thru_in ring_thru_in vss isolbox l=30.28u w=15u ; 30 fingers at 0.83 um by 10 um plus 2.5 um a side
xr_body_thru_in body_thru_in vss vss rhigh w=0.5u l=16u b=0 ; body at vss for DC, far above its 5 GHz reactance
xr_ring_thru_in ring_thru_in vddh vss rhigh w=0.5u l=16u b=0 ; ring at VDDH for DC, floating at RF
.nodeset v(body_thru_in)=0 v(ring_thru_in)=3.3

xw_thru_out body_thru_out ring_thru_out vss isolbox l=30.28u w=15u ; 30 fingers at 0.83 um by 10 um plus 2.5 um a side
xr_body_thru_out body_thru_out vss vss rhigh w=0.5u l=16u b=0 ; body at vss for DC, far above its 5 GHz reactance
xr_ring_thru_out ring_thru_out vddh vss rhigh w=0.5u l=16u b=0 ; ring at VDDH for DC, floating at RF
.nodeset v(body_thru_out)=0 v(ring_thru_out)=3.3

xw_thru_shunt body_thru_shunt ring_thru_shunt vss isolbox l=17.83u w=15u ; 15 fingers at 0.83 um by 10 um plus 2.5 um a side
xr_body_thru_shunt body_thru_shunt vss vss rhigh w=0.5u l=16u b=0 ; body at vss for DC, far above its 5 GHz reactance
xr_ring_thru_shunt ring_thru_shunt vddh vss rhigh w=0.5u l=16u b=0 ; ring at VDDH for DC, floating at RF
.nodeset v(body_thru_shunt)=0 v(ring_thru_shunt)=3.3

xw_pad_in body_pad_in ring_pad_in vss isolbox l=30.28u w=15u ; 30 fingers at 0.83 um by 10 um plus 2.5 um a side
xr_body_pad_in body_pad_in vss vss rhigh w=0.5u l=16u b=0 ; body at vss for DC, far above its 5 GHz reactance
xr_ring_pad_in ring_pad_in vddh vss rhigh w=0.5u l=16u b=0 ; ring at VDDH for DC, floating at RF
.nodeset v(body_pad_in)=0 v(ring_pad_in)=3.3

xw_pad_out body_pad_out ring_pad_out vss isolbox l=30.28u w=15u ; 30 fingers at 0.83 um by 10 um plus 2.5 um a side
xr_body_pad_out body_pad_out vss vss rhigh w=0.5u l=16u b=0 ; body at vss for DC, far above its 5 GHz reactance
xr_ring_pad_out ring_pad_out vddh vss rhigh w=0.5u l=16u b=0 ; ring at VDDH for DC, floating at RF
.nodeset v(body_pad_out)=0 v(ring_pad_out)=3.3

* DC RETURN
xr_bleed in vss vss rhigh w=0.5u l=16u b=0 ; keeps the line at 0 V with every bit in its through state
.ends att_16db

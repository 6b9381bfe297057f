.subckt att_1db node g vddh vss

xr_leg node leg vss rppd w=6u l=2.86u b=0 ; about 150 ohm with the switch, 1 dB in the line on the extracted core
xm_leg leg g_int vss body_leg sg13_hv_nmos w=80u l=0.45u ng=8 as=15.2p ad=15.2p ps=23.04u pd=23.04u ; on-resistance about a tenth of the leg
xr_g g g_int vss rhigh w=0.5u l=17.857u b=0 ; gate time constant under 10 ns

* ISOLATED WELLS
* Every switch sits in its own isolated p-well. Its ring is fed through rhigh so that the ring
* junction does not ground the body at RF. The kit's isolbox diodes also admit a false operating
* point with the well near VDDH - 9.7 V, so every body has a nodeset at 0 V and every ring one
* at the typical VDDH.
xw_leg body_leg ring_leg vss isolbox l=12.02u w=15u ; 8 fingers at 0.83 um by 10 um plus 2.5 um a side
xr_body_leg body_leg vss vss rhigh w=0.5u l=16u b=0 ; body at vss for DC, far above its 5 GHz reactance
xr_ring_leg ring_leg vddh vss rhigh w=0.5u l=16u b=0 ; ring at VDDH for DC, floating at RF
.nodeset v(body_leg)=0 v(ring_leg)=3.3
.ends att_1db

.subckt comp node g_comp0 g_comp1 g_comp2 g_comp3 vddh vss

* LEG 0
xr_leg0 node leg0 vss rppd w=2u l=11.33u b=0 ; 0.1 dB leg, 0.100 dB at 5.5 GHz in the 8 dB state on the extracted core at tt
xm_leg0 leg0 g0 vss body_leg0 sg13_hv_nmos w=8u l=0.45u ng=1 as=1.52p ad=1.52p ps=16.38u pd=16.38u ; on-resistance about a tenth of the leg
xr_g0 g_comp0 g0 vss rhigh w=0.5u l=24u b=0 ; gate time constant under 10 ns

* LEG 1
xr_leg1 node leg1 vss rppd w=2u l=5.745u b=0 ; 0.2 dB leg, 0.216 dB at 5.5 GHz in the 8 dB state on the extracted core at tt
xm_leg1 leg1 g1 vss body_leg1 sg13_hv_nmos w=16u l=0.45u ng=2 as=3.04p ad=3.04p ps=16.76u pd=16.76u ; on-resistance about a tenth of the leg
xr_g1 g_comp1 g1 vss rhigh w=0.5u l=24u b=0 ; gate time constant under 10 ns

* LEG 2
xr_leg2 node leg2 vss rppd w=2u l=2.685u b=0 ; 0.4 dB leg, 0.439 dB at 5.5 GHz in the 8 dB state on the extracted core at tt
xm_leg2 leg2 g2 vss body_leg2 sg13_hv_nmos w=30u l=0.45u ng=3 as=5.7p ad=5.7p ps=21.14u pd=21.14u ; on-resistance about a tenth of the leg
xr_g2 g_comp2 g2 vss rhigh w=0.5u l=24u b=0 ; gate time constant under 10 ns

* LEG 3
xr_leg3 node leg3 vss rppd w=3u l=1.785u b=0 ; 0.8 dB leg, 0.914 dB at 5.5 GHz in the 24 dB state on the extracted core at tt
xm_leg3 leg3 g3 vss body_leg3 sg13_hv_nmos w=60u l=0.45u ng=6 as=11.4p ad=11.4p ps=22.28u pd=22.28u ; on-resistance about a tenth of the leg
xr_g3 g_comp3 g3 vss rhigh w=0.5u l=23.81u b=0 ; gate time constant under 10 ns

* ISOLATED WELLS
* Every switch sits in its own isolated p-well. Its ring is fed through rhigh so that the ring
* junction does not ground the body at RF. The kit's isolbox diodes also admit a false operating
* point with the well near VDDH - 9.7 V, so every body has a nodeset at 0 V and every ring one
* at the typical VDDH.
xw_leg0 body_leg0 ring_leg0 vss isolbox l=6.21u w=13u ; 1 fingers at 0.83 um by 8 um plus 2.5 um a side
xr_body_leg0 body_leg0 vss vss rhigh w=0.5u l=16u b=0 ; body at vss for DC, far above its 5 GHz reactance
xr_ring_leg0 ring_leg0 vddh vss rhigh w=0.5u l=16u b=0 ; ring at VDDH for DC, floating at RF
.nodeset v(body_leg0)=0 v(ring_leg0)=3.3

xw_leg1 body_leg1 ring_leg1 vss isolbox l=7.04u w=13u ; 2 fingers at 0.83 um by 8 um plus 2.5 um a side
xr_body_leg1 body_leg1 vss vss rhigh w=0.5u l=16u b=0 ; body at vss for DC, far above its 5 GHz reactance
xr_ring_leg1 ring_leg1 vddh vss rhigh w=0.5u l=16u b=0 ; ring at VDDH for DC, floating at RF
.nodeset v(body_leg1)=0 v(ring_leg1)=3.3

xw_leg2 body_leg2 ring_leg2 vss isolbox l=7.87u w=15u ; 3 fingers at 0.83 um by 10 um plus 2.5 um a side
xr_body_leg2 body_leg2 vss vss rhigh w=0.5u l=16u b=0 ; body at vss for DC, far above its 5 GHz reactance
xr_ring_leg2 ring_leg2 vddh vss rhigh w=0.5u l=16u b=0 ; ring at VDDH for DC, floating at RF
.nodeset v(body_leg2)=0 v(ring_leg2)=3.3

xw_leg3 body_leg3 ring_leg3 vss isolbox l=10.36u w=15u ; 6 fingers at 0.83 um by 10 um plus 2.5 um a side
xr_body_leg3 body_leg3 vss vss rhigh w=0.5u l=16u b=0 ; body at vss for DC, far above its 5 GHz reactance
xr_ring_leg3 ring_leg3 vddh vss rhigh w=0.5u l=16u b=0 ; ring at VDDH for DC, floating at RF
.nodeset v(body_leg3)=0 v(ring_leg3)=3.3

.ends comp

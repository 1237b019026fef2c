* Pitra clock generator

.subckt clkgen CLK PWR_EN AZ_HOLD P1 P1B P1E P1EB P2 P2B AZ AZB EN ENB HOLD HOLDB VDDA VSSA

* Derive RUN and HOLD
* static levels, minimum size
XMPEN PWR_ENB PWR_EN VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPEP PWR_ENB PWR_EN VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* series pMOS doubled
XMRUNA RUN PWR_ENB VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMRUNB RUN AZ_HOLD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMRUNP1 RUNP PWR_ENB VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMRUNP2 RUN AZ_HOLD RUNP VDDA sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 25 fF lines, edges are not timed
XMHLN HOLD RUN VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMHLP HOLD RUN VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMHBN HOLDB HOLD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMHBP HOLDB HOLD VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* Gate CLK with RUN
* Keep CLK on the transistor next to XB. It arrives last, and in power-down it
* then toggles only the small stack node above the RUN device, which is off.
XMXN1 XB CLK XS VSSA sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMXN2 XS RUN VSSA VSSA sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMXP1 XB CLK VDDA VDDA sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMXP2 XB RUN VDDA VDDA sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
* drives one NAND input
XMXIN X XB VSSA VSSA sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMXIP X XB VDDA VDDA sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* Request phase 1 once P2B is high
* XB pMOS widest, its rise starts the P1 fall
XMS1N1 S1B XB S1X VSSA sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMS1N2 S1X P2B S1Y VSSA sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMS1N3 S1Y PWR_EN VSSA VSSA sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMS1P1 S1B XB VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMS1P2 S1B P2B VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMS1P3 S1B PWR_EN VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* Drive P1B, then P1 one stage later
* fanout of about 5 into both drivers
XMD1N D1 S1B VSSA VSSA sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMD1P D1 S1B VDDA VDDA sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
* 265 fF in 150 ps at tt; on in power-down, so minimum L
XMP1BN P1B D1 VSSA VSSA sg13_lv_nmos w=7u l=0.13u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u
XMP1BP P1B D1 VDDA VDDA sg13_lv_pmos w=20u l=0.13u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
* sized for a sharp P1 rise
XMD2N D2 D1 VSSA VSSA sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMD2P D2 D1 VDDA VDDA sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
* 265 fF in 150 ps at tt; L=0.15u halves its power-down leakage
XMP1N P1 D2 VSSA VSSA sg13_lv_nmos w=7u l=0.13u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u
XMP1P P1 D2 VDDA VDDA sg13_lv_pmos w=36u l=0.15u ng=4 ad=6.84p as=9.54p pd=37.52u ps=56.12u

* Drive the early phase
* XB pMOS widest, P1E falls straight from XB
XME1N1 E1B XB E1X VSSA sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XME1N2 E1X D1 VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XME1P1 E1B XB VDDA VDDA sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XME1P2 E1B D1 VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
* 70 fF; L=0.15u for leakage
XMPEN1 P1E E1B VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMPEP1 P1E E1B VDDA VDDA sg13_lv_pmos w=5u l=0.15u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
* 25 fF
XMAZN AZ E1B VSSA VSSA sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMAZP AZ E1B VDDA VDDA sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
* fanout of about 4
XME2N E2 E1B VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME2P E2 E1B VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 70 fF
XMPEBN P1EB E2 VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMPEBP P1EB E2 VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* 25 fF
XMAZBN AZB E2 VSSA VSSA sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMAZBP AZB E2 VDDA VDDA sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u

* Request phase 2 once P1 is low
* Tap P1 at the far end of its line, so the gap covers the wire delay.
* small on purpose, it sets part of the gap at ff
XMFB1N FB1 P1 VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMFB1P FB1 P1 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* nMOS stack wide, its fall starts P2
XMS2N1 S2B FB1 S2X VSSA sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMS2N2 S2X X VSSA VSSA sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMS2P1 S2B FB1 VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS2P2 S2B X VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* Drive P2 and EN, then the complements one stage later
* 160 fF in 150 ps at tt; L=0.18u for leakage
XMP2N P2 S2B VSSA VSSA sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMP2P P2 S2B VDDA VDDA sg13_lv_pmos w=14u l=0.18u ng=2 ad=2.66p as=4.76p pd=14.76u ps=29.36u
* 45 fF; L=0.15u for leakage
XMENN EN S2B VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMENP EN S2B VDDA VDDA sg13_lv_pmos w=4u l=0.15u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* fanout of about 4; L=0.15u for leakage
XMG2N G2 S2B VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMG2P G2 S2B VDDA VDDA sg13_lv_pmos w=5u l=0.15u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
* 160 fF in 150 ps at tt; on in power-down, so minimum L
XMP2BN P2B G2 VSSA VSSA sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMP2BP P2B G2 VDDA VDDA sg13_lv_pmos w=10u l=0.13u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
* 45 fF
XMENBN ENB G2 VSSA VSSA sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMENBP ENB G2 VDDA VDDA sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* Add wire loads
XWP1 P1 VSSA cparasitic c=15f
XWP1B P1B VSSA cparasitic c=15f
XWP2 P2 VSSA cparasitic c=10f
XWP2B P2B VSSA cparasitic c=10f
XWP1E P1E VSSA cparasitic c=10f
XWP1EB P1EB VSSA cparasitic c=10f
XWEN EN VSSA cparasitic c=5f
XWENB ENB VSSA cparasitic c=5f
XWAZ AZ VSSA cparasitic c=5f
XWAZB AZB VSSA cparasitic c=5f
XWHOLD HOLD VSSA cparasitic c=5f
XWHOLDB HOLDB VSSA cparasitic c=5f
.ends clkgen

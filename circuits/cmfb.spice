* Switched-capacitor common-mode feedback

.subckt cmfb OUTP OUTN TRIM VCM VCMB P1 P1B P2 P2B HOLD HOLDB VDDA VSSA

* sense capacitors
XCSP TRIM OUTP cap_cmim w=9.1u l=9.1u $ one unit, light load on each output
XCSN TRIM OUTN cap_cmim w=9.1u l=9.1u $ one unit, light load on each output

* refresh capacitors
XCRP REFBP REFTP cap_cmim w=5.3u l=5.3u $ 43 fF, refresh ratio about 0.25
XCRN REFBN REFTN cap_cmim w=5.3u l=5.3u $ 43 fF, refresh ratio about 0.25

* charge refresh capacitors, phase 1
XMN1 REFTP P1 VCM VSSA sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 19 kohm worst, 0.8 ns into 43 fF
XMP1 REFTP P1B VCM VDDA sg13_lv_pmos w=1.5u l=0.5u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ pMOS 1.5 times nMOS
XMN2 REFBP P1 VCMB VSSA sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 19 kohm worst
XMP2 REFBP P1B VCMB VDDA sg13_lv_pmos w=1.5u l=0.5u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ pMOS 1.5 times nMOS
XMN3 REFTN P1 VCM VSSA sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 19 kohm worst
XMP3 REFTN P1B VCM VDDA sg13_lv_pmos w=1.5u l=0.5u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ pMOS 1.5 times nMOS
XMN4 REFBN P1 VCMB VSSA sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 19 kohm worst
XMP4 REFBN P1B VCMB VDDA sg13_lv_pmos w=1.5u l=0.5u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ pMOS 1.5 times nMOS

* place refresh capacitors across sense capacitors, phase 2
XMN5 REFTP P2 OUTP VSSA sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ small, output swings 0.35 to 0.85 V
XMP5 REFTP P2B OUTP VDDA sg13_lv_pmos w=1.5u l=0.5u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ pMOS 1.5 times nMOS
XMN6 REFBP P2 TRIM VSSA sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ small, limits charge injection on TRIM
XMP6 REFBP P2B TRIM VDDA sg13_lv_pmos w=1.5u l=0.5u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ pMOS 1.5 times nMOS
XMN7 REFTN P2 OUTN VSSA sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ small, output swings 0.35 to 0.85 V
XMP7 REFTN P2B OUTN VDDA sg13_lv_pmos w=1.5u l=0.5u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ pMOS 1.5 times nMOS
XMN8 REFBN P2 TRIM VSSA sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ small, limits charge injection on TRIM
XMP8 REFBN P2B TRIM VDDA sg13_lv_pmos w=1.5u l=0.5u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ pMOS 1.5 times nMOS

* tie TRIM to VCMB while held
XMNH TRIM HOLD VCMB VSSA sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static level, settles 0.3 pF in 100 ns
XMPH TRIM HOLDB VCMB VDDA sg13_lv_pmos w=1.5u l=0.5u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ pMOS 1.5 times nMOS

* wire load
XWTRIM TRIM VSSA cparasitic c=5f

.ends cmfb

* Sampling switches

.subckt sampler VINP VINN BOTP BOTN P1 P1B P2 P2B VDDA VSSA

* input gates, phase 1
* Wide switches are split into 5 um fingers because the models degrade on single fingers much wider than 10 um.
XMNP VINP P1 BOTP VSSA sg13_lv_nmos w=5u l=0.5u ng=1 m=7 ad=1.7p as=1.7p pd=10.68u ps=10.68u $ 410 ohm worst with pMOS at ss_cold
XMPP VINP P1B BOTP VDDA sg13_lv_pmos w=5u l=0.5u ng=1 m=14 ad=1.7p as=1.7p pd=10.68u ps=10.68u $ twice nMOS for the 0.65 V peak
XMNN VINN P1 BOTN VSSA sg13_lv_nmos w=5u l=0.5u ng=1 m=7 ad=1.7p as=1.7p pd=10.68u ps=10.68u $ 410 ohm worst with pMOS at ss_cold
XMPN VINN P1B BOTN VDDA sg13_lv_pmos w=5u l=0.5u ng=1 m=14 ad=1.7p as=1.7p pd=10.68u ps=10.68u $ twice nMOS for the 0.65 V peak

* bottom-plate short, phase 2
XMNS BOTP P2 BOTN VSSA sg13_lv_nmos w=5u l=0.5u ng=1 m=12 ad=1.7p as=1.7p pd=10.68u ps=10.68u $ 240 ohm worst, about 0.1 ns in the loop
XMPS BOTP P2B BOTN VDDA sg13_lv_pmos w=5u l=0.5u ng=1 m=24 ad=1.7p as=1.7p pd=10.68u ps=10.68u $ twice nMOS for the 0.65 V peak

.ends sampler

* SUPPLY, REFERENCES AND BIAS
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Iibias ibias 0 {ota_ibias}
Xbias ibias iota1 iota2 vcasn vcasp vcmfb vcmi vdd 0 bias
Biota2 iota2 0 V=v(ibo)

* OTA AND ITS REFERENCE CURRENT
Vddota vdd vddo 0
Viota iota1 ibo 0
Xota fp fn outp outn ibo vcasn vcasp vcmfb vcm cmc p1 p1b p2 p2b vddo 0 ota

* INTEGRATING PHASE
Vp1 p1 0 0
Vp1b p1b 0 {vdd}
Vp2 p2 0 {vdd}
Vp2b p2b 0 0

* DC TARGETS OF THE LOOPS
* CMC follows the CMFB relation and the summing nodes take VCMI less half
* the output difference, as in benches/ota_ac.sp.
Bcmfb cmx 0 V=v(vcmfb) + (v(outp) + v(outn)) / 2 - v(vcm)
Bfbp fbp 0 V=v(vcmi) - (v(outp) - v(outn)) / 2
Bfbn fbn 0 V=v(vcmi) + (v(outp) - v(outn)) / 2

* LOOP BREAK AT THE OTA INPUTS
Vsensep breakp sump 0
Vsensen breakn sumn 0
Vinjectp fp breakp dc 0 ac {vinject / 2}
Vinjectn fn breakn dc 0 ac {-vinject / 2}
Iinjectp 0 breakp dc 0 ac {iinject / 2}
Iinjectn 0 breakn dc 0 ac {-iinject / 2}

* FIRST INTEGRATOR
Vdrivep drivep vcm dc 0 ac {vdrive / 2} pulse(0 {swing / 2} {start} {edge} {edge} 1 2)
Vdriven driven vcm dc 0 ac {-vdrive / 2} pulse(0 {-swing / 2} {start} {edge} {edge} 1 2)
Csp drivep sump {cs1}
Csn driven sumn {cs1}
Cip sump outn {ci1}
Cin sumn outp {ci1}
Cloadp outp 0 {cload}
Cloadn outn 0 {cload}

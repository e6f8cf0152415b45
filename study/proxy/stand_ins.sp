* Stand-ins of the proxy's parts, for the cost breakdown only

* LINEAR OTA
* Same ports as dsm2_ota. A differential transconductor into a resistor and a capacitor on
* each side, with an ideal common-mode loop to VCM in place of the switched-capacitor CMFB.
.subckt dsm2_ota_linear INA INB OUTA OUTB VBN VBREF VCM PHI1 PHI1B PHI2 PHI2B VDD VSS
Gdiffa OUTA VCM INA INB 150u
Gdiffb OUTB VCM INB INA 150u
Routa OUTA VCM 1meg
Routb OUTB VCM 1meg
Couta OUTA VSS 0.2p
Coutb OUTB VSS 0.2p
Ecm cm VSS poly(2) OUTA VSS OUTB VSS 0 0.5 0.5
Gcma OUTA VSS cm VCM 100u
Gcmb OUTB VSS cm VCM 100u
Cina INA VSS 50f
Cinb INB VSS 50f
.ends dsm2_ota_linear

* OTA with the N side loaded more, values with unit letters as Magic prints them
.subckt ota INP INN OUTP OUTN IBIAS VCASN VCASP VCMFB VCM CMC P1 P1B P2 P2B VDD VSS
X0 X1 INP TAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
X1 X2 INN TAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
C0 INN__n1 VSS 0.3f
C1 INP VSS 0.25f
C2 INN__n2 X2 0.05f
C3 INP X1__n1 0.04f
C4 X2 VSS 1.2f
C5 X1 VSS 1.1f
C6 X2__n3 Y2 0.02f
C7 Y2 VDD 0.6f
C8 Y1 VDD 0.7f
C9 Y1__n1 X1 0.01f
C10 OUTN CMC 0.3f
C11 OUTP CMC 0.22f
C12 OUTN VSS 0.44f
C13 OUTP__n2 VSS 0.5f
C14 OUTN Y2 0.1f
C15 OUTN__n1 OUTP 0.03f
C16 OUTN__n1 OUTN__n2 1p
C17 CMC__n1 OUTN__n3 0.05f
C18 Y2 Y1 0
.ends

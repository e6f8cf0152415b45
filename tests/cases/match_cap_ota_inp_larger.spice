* OTA with the P side loaded more, behind a pair cell whose capacitors must not count
.subckt ota_pair DA DB GA GB S B
C0 DA B 1e-12
.ends
.subckt ota INP INN OUTP OUTN IBIAS VCASN VCASP VCMFB VCM CMC P1 P1B P2 P2B VDD VSS
X0 X1__t0 INP__t0 TAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
X1 X2__t0 INN__t0 TAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
Rw0 INP INP__t0 10.5
C0 INP__n1 VSS 3e-16
C1 INN VSS 2.5e-16
C2 INP__n2 X1 5e-17
C3 INN X2__n1 4e-17
C4 X1 VSS 1.2e-15
C5 X2 VSS 1.1e-15
C6 X1__n3 Y1 2e-17
C7 Y1 VDD 6e-16
C8 Y2 VDD 7e-16
C9 Y2__n1 X2 1e-17
C10 OUTP CMC 3e-16
C11 OUTN CMC 2.2e-16
C12 OUTP VSS 4.4e-16
C13 OUTN__n2 VSS 5e-16
C14 OUTP Y1 1e-16
C15 OUTP__n1 OUTN 3e-17
C16 OUTP__n1 OUTP__n2 1e-12
C17 CMC__n1 OUTP__n3
+ 5e-17
C18 Y1 Y2 0
.ends ota

* finger B sits on a piece of S that no resistor joins to the port
.subckt pair DA DB GA GB S B
X1 DA GA S__a B nfet w=1 l=0.5
X2 S__b GB DB B nfet w=1 l=0.5
R1 S S__a 100
R2 S__b S__c 100
.ends pair

* tgate_ron: on-resistance of the extracted lib_tgate from A to Z over the input range

* SWITCH ON, A SWEPT FROM VSS TO VDD
.param dv = 1m   ; Z held this far above A

Vvdd vdd 0 {vdd}
Ven en 0 {vdd}
Venb enb 0 0
Vfrac frac 0 0
Bin drive 0 V = v(frac)*{vdd}
Va a drive 0
Ehold hold 0 a 0 1
Vz z hold {dv}
Xdut a z en enb vdd 0 lib_tgate

.control
dc vfrac 0 1 0.005
let vin = v(a)
let iz = -i(vz)
let ia = i(va)
let npoints = length(vin)

* A sweep that stopped early, a switch that does not conduct or a current that leaves by another port yields no figure
if npoints < 201
  echo "error: the sweep stopped after $&npoints points"
  quit 1
end
if abs(vin[npoints - 1] - v(vdd)[0]) > 1e-6
  echo "error: the sweep ends at $&vin[npoints - 1] V, not at VDD"
  quit 1
end
if vecmin(iz) <= 0
  echo "error: the switch carries no current from Z to A somewhere in the sweep"
  quit 1
end
let lost_pct = 100*vecmax(abs(iz - ia)/iz)
if lost_pct > 1
  echo "error: $&lost_pct % of the current from Z does not arrive at A"
  quit 1
end

let ron = (v(z) - v(a))/iz
let k = 0
let worst = 0
while k < npoints
  if ron[k] > ron[worst]
    let worst = k
  end
  let k = k + 1
end

let ron_max_ohm = ron[worst]
let vin_worst_mv = 1e3*vin[worst]
let ron_vss_ohm = ron[0]
let ron_vdd_ohm = ron[npoints - 1]
print ron_max_ohm
print vin_worst_mv
print ron_vss_ohm
print ron_vdd_ohm
print lost_pct
.endc
.end

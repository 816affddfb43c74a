* Loop gain by Middlebrook's double injection, a control fragment that a deck includes inside .control
* R. D. Middlebrook, "Measurement of loop gain in feedback systems", Int. J. Electronics 38 (1975).
* The deck breaks its loop at one wire between node dia, on the side that drives the wire, and node dib,
* on the side that the wire drives, with
*   Vdi dib dia dc 0 ac {div}
*   Idi 0 dib dc 0 ac {dii}
* and .param div=0 dii=0. Neither source moves the operating point, so the loop stays closed at DC and
* every path that crosses the wire is measured with the impedance of both sides in place.
*   Tv = -v(dia)/v(dib) with the voltage injected, Ti = i(dia side)/i(dib side) with the current injected,
*   T = (Tv*Ti - 1)/(Tv + Ti + 2)
* It leaves t_db, t_deg (phase from 0 at DC for a negative-feedback loop), ugf, phu, gdc and pm (deg).
* pm is left unset, so that the deck's figure fails, when either injection did not reach the wire.
alterparam div = 1
alterparam dii = 0
reset
ac dec 40 1 2G
set di_vplot = $curplot
alterparam div = 0
alterparam dii = 1
reset
ac dec 40 1 2G
let di_step = real({$di_vplot}.v(dib) - {$di_vplot}.v(dia))
meas ac di_vin find di_step at=10
meas ac di_iin find vm(dib) at=10
* i(vdi) flows from dib through Vdi into the driving side; the rest of the injected 1 A goes into the driven side
let di_tv = -{$di_vplot}.v(dia)/{$di_vplot}.v(dib)
let di_ti = i(vdi)/(1 - i(vdi))
let t_di = (di_tv*di_ti - 1)/(di_tv + di_ti + 2)
let t_db = db(t_di)
let t_deg = 180/pi*cph(t_di)
meas ac ugf when t_db=0 fall=1
meas ac phu find t_deg when t_db=0 fall=1
meas ac gdc find t_db at=10
if abs(di_vin - 1) < 1e-6
  if di_iin > 0
    let pm = 180 + phu
  else
    echo "double_injection: the current injection left dib at 0 V, so Idi is missing"
  end
else
  echo "double_injection: the voltage injection stepped dib over dia by $&di_vin V, not 1 V"
end
alterparam dii = 0
destroy {$di_vplot}

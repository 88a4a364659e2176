* mirror : ratio error of the mirror test cells

* Each input takes a fixed current, and each output is held by an ideal
* source at its own input's voltage, so that every leg sees the diode's VDS.
* The currents give each unit the current density of the bias core of the
* best candidate of "gmr_amp: sizing study" (section 1). That core, run from
* gmcells.sizing.circuit at tt, 27 C and 1.2 V, carries 22 uA in a diode of
* W 0.805 um, L 0.5 um and 2.2 uA in a PMOS unit of W 2 um, L 1 um. The VDS
* of each diode then exceeds its VDSsat by 0.29 V or more at every corner,
* and at 1.08 V each input leaves at least 0.44 V for the source that feeds
* it. The trim mirror's legs are printed for reference.

.param iin_n = 40u
.param iin_p = 4u
.param iin_t = 8u

vsup sup 0 {vdd}

* -----------------------------------------------------------------------------
* NMOS 1:4: IN OUT VSS
* -----------------------------------------------------------------------------

iin_n sup na {iin_n}
vna na nin 0
ena nhold 0 nin 0 1
vno nhold nout 0
xna nin nout 0 mirror_n_1to4

* -----------------------------------------------------------------------------
* PMOS 1:4: IN OUT VDD
* -----------------------------------------------------------------------------

iin_p pa 0 {iin_p}
vpa pin pa 0
epa phold 0 pin 0 1
vpo pout phold 0
xpa pin pout sup mirror_p_1to4

* -----------------------------------------------------------------------------
* PMOS 1:1:2:4:8: IN OUT1 OUT2 OUT4 OUT8 VDD, two units a step
* -----------------------------------------------------------------------------

iin_t ta 0 {iin_t}
vta tin ta 0
eta thold 0 tin 0 1
vt1 t1 thold 0
vt2 t2 thold 0
vt4 t4 thold 0
vt8 t8 thold 0
xta tin t1 t2 t4 t8 sup mirror_p_trim

.control
op

* currents into the NMOS drains and out of the PMOS drains
let errors = vector(2)
let errors[0] = 100 * (i(vno) / (4 * i(vna)) - 1)
let errors[1] = 100 * (i(vpo) / (4 * i(vpa)) - 1)
let volts = vector(2)
let volts[0] = v(nin)
let volts[1] = v(sup) - v(pin)
foreach index 0 1
  let error = errors[$index]
  echo "ratio_error_pct = $&error"
end
echo na pa VGS V $&volts

let legs = vector(4)
let legs[0] = 100 * (i(vt1) / i(vta) - 1)
let legs[1] = 100 * (i(vt2) / (2 * i(vta)) - 1)
let legs[2] = 100 * (i(vt4) / (4 * i(vta)) - 1)
let legs[3] = 100 * (i(vt8) / (8 * i(vta)) - 1)
echo ta OUT1 OUT2 OUT4 OUT8 % $&legs
.endc

.end

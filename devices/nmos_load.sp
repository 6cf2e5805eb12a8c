NMOS load device, diode connected
.param w=20u l=10u ng=2 id=2u
.csparam id={id}

* DRAIN AND GATE
VD hold 0 0.5 ac 1
VSD hold d 0
HD drain_sense 0 VSD 1
VSG g hold 0
HG gate_sense 0 VSG 1

XM1 d g 0 0 sg13_lv_nmos w={w} l={l} ng={ng}  ; geometry from the .param line

.control
* DRAIN SEARCH
dc VD 0.05 2 1m
meas dc vd_sweep when i(vsd)=$&id
setplot const
let vd_hold = dc1.vd_sweep

* The sweep interpolates linearly, so two Newton steps on log(id) remove its error.
repeat 2
  alter VD dc = vd_hold
  op
  let id_op = i(vsd)
  let slope = @n.xm1.nsg13_lv_nmos[gm] + @n.xm1.nsg13_lv_nmos[gds]
  let vd_hold = vd_hold + ln(id/id_op) * id_op / slope
end

* OPERATING POINT
alter VD dc = vd_hold
op
let vgs = v(g)
let v_source = 0
let v_drain = v(d)
let id_op = i(vsd)
let ig_lead = i(vsg)
let gm = @n.xm1.nsg13_lv_nmos[gm]
let gds = @n.xm1.nsg13_lv_nmos[gds]
let cgg = @n.xm1.nsg13_lv_nmos[cgg]
let tox = @n.xm1.nsg13_lv_nmos[lp_tox]
let epsrox = @n.xm1.nsg13_lv_nmos[lp_epsrox]
let ig_model = @n.xm1.nsg13_lv_nmos[ige]
let ig_model_source = @n.xm1.nsg13_lv_nmos[igs]
let ig_model_drain = @n.xm1.nsg13_lv_nmos[igd]
let ig_model_bulk = @n.xm1.nsg13_lv_nmos[igb]
let psp_sfl = @n.xm1.nsg13_lv_nmos[sfl]
let psp_sfledge = @n.xm1.nsg13_lv_nmos[sfledge]
let psp_sid = @n.xm1.nsg13_lv_nmos[sid]
let psp_fknee = @n.xm1.nsg13_lv_nmos[fknee]
print vgs
print v_source
print v_drain
print id_op
print ig_lead
print gm
print gds
print cgg
print tox
print epsrox
print ig_model
print ig_model_source
print ig_model_drain
print ig_model_bulk
print psp_sfl
print psp_sfledge
print psp_sid
print psp_fknee

* DRAIN CURRENT NOISE
noise v(drain_sense) VD dec 20 0.1 100meg
setplot previous
wrdata drain_noise.txt onoise_spectrum

* GATE CURRENT NOISE
noise v(gate_sense) VD dec 10 1k 10k
setplot previous
let s_ig_1k = onoise_spectrum[0]^2
print s_ig_1k
.endc
.end

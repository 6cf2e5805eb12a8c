PMOS pair device at mid-rail gate, bulk tied to source
.param w=1000u l=1u ng=40 id=2u vg=0.6 vd=0.4
.csparam id={id}
.csparam vg={vg}

* GATE
VG gate_hold 0 {vg} ac 1
VSG g gate_hold 0
HG gate_sense 0 VSG 1

* DRAIN
VD drain_hold 0 {vd}
VSD d drain_hold 0
HD drain_sense 0 VSD 1

* SOURCE AND BULK
VS s 0 {vg+0.3}

XM1 d g s s sg13_lv_pmos w={w} l={l} ng={ng}  ; geometry from the .param line

.control
* SOURCE SEARCH
dc VS $&vg 2 1m
meas dc vs_sweep when i(vsd)=$&id
setplot const
let vs_hold = dc1.vs_sweep

* The sweep interpolates linearly, so two Newton steps on log(id) remove its error.
repeat 2
  alter VS dc = vs_hold
  op
  let id_op = i(vsd)
  let slope = @n.xm1.nsg13_lv_pmos[gm] + @n.xm1.nsg13_lv_pmos[gds]
  let vs_hold = vs_hold + ln(id/id_op) * id_op / slope
end

* OPERATING POINT
alter VS dc = vs_hold
op
let vsg = v(s) - v(g)
let v_source = v(s)
let v_drain = v(d)
let id_op = i(vsd)
let ig_lead = i(vsg)
let gm = @n.xm1.nsg13_lv_pmos[gm]
let gds = @n.xm1.nsg13_lv_pmos[gds]
let cgg = @n.xm1.nsg13_lv_pmos[cgg]
let tox = @n.xm1.nsg13_lv_pmos[lp_tox]
let epsrox = @n.xm1.nsg13_lv_pmos[lp_epsrox]
let ig_model = @n.xm1.nsg13_lv_pmos[ige]
let ig_model_source = @n.xm1.nsg13_lv_pmos[igs]
let ig_model_drain = @n.xm1.nsg13_lv_pmos[igd]
let ig_model_bulk = @n.xm1.nsg13_lv_pmos[igb]
let psp_sfl = @n.xm1.nsg13_lv_pmos[sfl]
let psp_sfledge = @n.xm1.nsg13_lv_pmos[sfledge]
let psp_sid = @n.xm1.nsg13_lv_pmos[sid]
let psp_fknee = @n.xm1.nsg13_lv_pmos[fknee]
print vsg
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
noise v(drain_sense) VG dec 20 0.1 100meg
setplot previous
wrdata drain_noise.txt onoise_spectrum

* GATE CURRENT NOISE
noise v(gate_sense) VG dec 10 1k 10k
setplot previous
let s_ig_1k = onoise_spectrum[0]^2
print s_ig_1k
.endc
.end

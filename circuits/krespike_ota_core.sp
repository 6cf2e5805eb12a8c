* krespike_ota_core
.subckt krespike_ota_core inp inn d1 vbp vdd vss

* TAIL
XMtail cs vbp vdd vdd sg13_lv_pmos w=60u l=2u ng=2         ; two bias units, 2 uA, W/L 30 in weak inversion with 0.18 V at ss

* INPUT PAIR
* The pair sits in its own n-well on the common source, so its Vsg is not raised by a body effect.
XM1 d1 inp cs cs sg13_lv_pmos w=200u l=3u ng=16            ; 600 um2 at W/L 67, whose low Vsg cuts the source-side gate current
XM2 d2 inn cs cs sg13_lv_pmos w=200u l=3u ng=16            ; matched to XM1

* MIRROR LOAD
XM3 d1 d2 vss vss sg13_lv_nmos w=8u l=40u ng=8             ; W/L 0.2 keeps gm3/gm1 low, 320 um2 against its flicker
XM4 d2 d2 vss vss sg13_lv_nmos w=8u l=40u ng=8             ; diode on the inn side, output taken at d1

.ends krespike_ota_core

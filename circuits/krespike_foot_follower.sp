* krespike_foot_follower
.subckt krespike_foot_follower in fb out vbn vdd vss

* Every site's tap divider returns (out - vfoot) / 10 MOhm into this rail, not into vref. While the
* settle gates tie every inp to vref, each OTA amplifies vref's motion, so the same return into vref
* would close a second loop around the vref follower. The rail follows vref, and its offset reaches
* out nine times over.

* INPUT PAIR AND MIRROR
XMN1 mirror fb tail vss sg13_lv_nmos w=10u l=32u ng=1    ; the vref follower's pair, tail and mirror
XMN2 stage in tail vss sg13_lv_nmos w=10u l=32u ng=1
XMN3 tail vbn vss vss sg13_lv_nmos w=5u l=32u ng=1
XMP1 mirror mirror vdd vdd sg13_lv_pmos w=3u l=14u ng=1
XMP2 stage mirror vdd vdd sg13_lv_pmos w=3u l=14u ng=1

* OUTPUT STAGE
XMP6 out stage vdd vdd sg13_lv_pmos w=1.5u l=1u ng=1     ; Vsg of the mirror at 1 uA, offset within 0.25 mV
XMN7 out vbn vss vss sg13_lv_nmos w=5u l=8u ng=1         ; one vbn unit, 1 uA, twice the eight sites' return at full swing
XCc stage out cap_cmim w=58u l=58u                       ; 5 pF, the rail's load is eight 1 MOhm feet

* WIRE LOADS
C1 out vss 5f    ; wire estimate

.ends krespike_foot_follower

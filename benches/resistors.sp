* lentacal r1 unit and rv: resistance and contact share at the corner
* r1 unit 2u x 1.5u and rv 0.5u x 104u, each also at twice its length
V1 A1 0 dc 0.1
V2 A2 0 dc 0.1
V3 A3 0 dc 0.1
V4 A4 0 dc 0.1
XR1 A1 0 0 rppd w=2u l=1.5u b=0 m=1
XR1L A2 0 0 rppd w=2u l=3u b=0 m=1
XRV A3 0 0 rppd w=0.5u l=104u b=0 m=1
XRVL A4 0 0 rppd w=0.5u l=208u b=0 m=1
.control
set num_threads=1
op
let r1 = -0.1/i(v1)
let r1l = -0.1/i(v2)
let rv = -0.1/i(v3)
let rvl = -0.1/i(v4)
* the body doubles with the length and the contacts do not
let r1_unit_ohm = r1
let r1_contact_pct = 100*(2*r1 - r1l)/r1
let rv_kohm = rv/1000
let rv_contact_pct = 100*(2*rv - rvl)/rv
let r1_over_rv_ppm = 1e6*r1/rv
echo "r1_unit_ohm = $&r1_unit_ohm"
echo "r1_contact_pct = $&r1_contact_pct"
echo "rv_kohm = $&rv_kohm"
echo "rv_contact_pct = $&rv_contact_pct"
echo "r1_over_rv_ppm = $&r1_over_rv_ppm"
.endc
.end

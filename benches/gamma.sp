* lentacal device gamma: cs and cg devices alone at their bias in the amplifier, tt, code 14

* bias from the rf_schematic operating point at tt
.param vgs_csn=0.6475 vds_csn=0.491 vsg_csp=0.707 vg_cg=1.1463 vx=0.471 vcgd=0.7297

* each drain returns through 1 ohm, so its noise current reads as volts
VGN GN 0 dc {vgs_csn} ac 1
VDN DNS 0 {vds_csn}
XMCSN DN GN 0 0 sg13_lv_nmos w=48u l=0.13u ng=24
RDN DN DNS 1 noisy=0

VGP GP 0 dc {-vsg_csp} ac 1
VDP DPS 0 {-vsg_csp}
XMCSP DP GP 0 0 sg13_lv_pmos w=48u l=0.13u ng=24
RDP DP DPS 1 noisy=0

* the cg source sits at v(X), so its body effect is as in the amplifier
VGG GG 0 dc {vg_cg} ac 1
VSG SG 0 {vx}
VDG DGS 0 {vcgd}
XMCG DG GG SG 0 sg13_lv_nmos w=72u l=0.13u ng=36
RDG DG DGS 1 noisy=0

.control
set num_threads=1
op
let gm_csn = @n.xmcsn.nsg13_lv_nmos[gm]
let gm_csp = @n.xmcsp.nsg13_lv_pmos[gm]
let gm_cg = @n.xmcg.nsg13_lv_nmos[gm]
noise v(dn) vgn lin 1 2.44e9 2.44e9
noise v(dp) vgp lin 1 2.44e9 2.44e9
noise v(dg) vgg lin 1 2.44e9 2.44e9
let kt4 = 4*1.380649e-23*(273.15+27)
let gamma_csn = noise1.onoise_spectrum^2/(kt4*op1.gm_csn)
let gamma_csp = noise2.onoise_spectrum^2/(kt4*op1.gm_csp)
let gamma_cg = noise3.onoise_spectrum^2/(kt4*op1.gm_cg)
echo "gamma_csn = $&gamma_csn"
echo "gamma_csp = $&gamma_csp"
echo "gamma_cg = $&gamma_cg"
echo "gm_cg_ms = $&op1.gm_cg"
.endc
.end

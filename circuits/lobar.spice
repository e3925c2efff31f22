.include lobar_tune.spice

.subckt lobar vcc gnd iref en band2 band1 band0 vtunep vtunen outp outn

* bias
xbias iref en band0 band1 band2 vbb vgb vcas voff hold rep ren vcc gnd lobar_bias
xdvbb vbb gnd cap_cmim w=13u l=13u ; 254 ff, a 1.35 pf cap held vbb back after enable
* the joined base-inductor ends reach vbb through rdamp, which carries no
* differential current but spoils the in-phase mode of the two halves
xrdamp vbb vbbt gnd rsil w=4u l=10u ; about 20 ohm, a few mv of base-current drop
* vcas decoupled in the buffer

* tank
xlbp vbbt padp inductor l=10.02p ; puts 76 to 77 ghz inside band 2 at tt with the extracted cells, their straps and the anode hold switches
xlbn vbbt padn inductor l=10.02p ; as xlbp
xcore basep basen colp coln emitp emitn rep ren retp retn gnd lobar_core
xtune padp padn vtunep vtunen band0 band1 band2 voff hold gnd lobar_tune
xdvtp vtunep gnd cap_cmim w=20u l=20u ; 600 ff, ac ground for the varactor cathodes
xdvtn vtunen gnd cap_cmim w=20u l=20u ; 600 ff, ac ground for the anode bias

* drawn core paths, lumped at its ports
xs_core_base_p padp basep strap l=3.53p r=0.0532 ; topmetal2 port at the bottom edge, the plate up the hbt's base bar
xs_core_base_n padn basen strap l=3.53p r=0.0532 ; as xs_core_base_p
xs_core_col_p cpadp colp strap l=5.69p r=0.3146 ; collector plate between hbt and axis down to the topmetal1 port
xs_core_col_n cpadn coln strap l=5.69p r=0.3146 ; as xs_core_col_p
xs_core_emit_p epadp emitp strap l=4.08p r=0.1809 ; emitter sheet down the strip to its metal5 tab
xs_core_emit_n epadn emitn strap l=4.08p r=0.1809 ; as xs_core_emit_p
xs_ce_p retp cer strap l=0.99p r=0.0185 ; emitter sheet out under c_e, its top plate back to the port on the axis side
xs_ce_n retn cer strap l=0.99p r=0.0185 ; as xs_ce_p
xs_ce_return cer gnd strap l=5.04p r=0.0630 ; common mode of both returns, gathered on the return plates and up to the ground at the top edge

* emitter chokes
xleep epadp rep inductor l=300p ; 145 ohm at 77 ghz keeps r_e off the tank
xleen epadn ren inductor l=300p ; as xleep

* collector loads
xlcp vcc cpadp inductor l=13p ; start-up margin through c_bc, 20 ph doubled the collector swing
xlcn vcc cpadn inductor l=13p ; as xlcp

* output buffer
xlgp cpadp bufinp inductor l=35p ; well below the 78 ph gate resonance, which loaded the collector with 28 ohm
xlgn cpadn bufinn inductor l=35p ; as xlgp
xbuffer bufinp bufinn srcp srcn outp outn vgb vcas gnd lobar_buffer
xlsp srcp gnd inductor l=20p ; least spread of buffer gain over the corners
xlsn srcn gnd inductor l=20p ; as xlsp
xldp vcc outp inductor l=250p ; buffer gain is flat above 250 ph
xldn vcc outn inductor l=250p ; as xldp

* supply decoupling
xdvcc1 vcc gnd cap_cmim w=40u l=40u ; 2.4 pf, ac ground for l_c and the loads
xdvcc2 vcc gnd cap_cmim w=40u l=40u ; as xdvcc1

* estimated wire loads
* the drawn cells bring their own extracted wiring and their straps; the loads below
* are the undrawn reach from their edge ports to the inductors and pins
xwbp padp gnd cparasitic c=3f
xwbn padn gnd cparasitic c=3f
xwep epadp gnd cparasitic c=2f
xwen epadn gnd cparasitic c=2f
xwcp cpadp gnd cparasitic c=3f
xwcn cpadn gnd cparasitic c=3f
xwvtp vtunep gnd cparasitic c=5f
xwvtn vtunen gnd cparasitic c=5f
xwb0 band0 gnd cparasitic c=5f
xwb1 band1 gnd cparasitic c=5f
xwb2 band2 gnd cparasitic c=5f
xwip bufinp gnd cparasitic c=4f
xwin bufinn gnd cparasitic c=4f
xwsp srcp gnd cparasitic c=3f
xwsn srcn gnd cparasitic c=3f
xwop outp gnd cparasitic c=8f
xwon outn gnd cparasitic c=8f
xwbb vbbt gnd cparasitic c=5f
xwvbb vbb gnd cparasitic c=10f
xwvgb vgb gnd cparasitic c=10f
xwvcas vcas gnd cparasitic c=10f
xwenable en gnd cparasitic c=10f
xwiref iref gnd cparasitic c=10f
xwhold hold gnd cparasitic c=10f
.ends lobar

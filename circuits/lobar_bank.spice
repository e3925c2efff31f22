* band bank: unit rows under the topmetal2 base buses, the larger bits nearest the ports; the
* straps carry the layout's estimates of the bus segments and of each unit's own path

* a unit with its own path, from the base pad through the plate to the switch
.subckt lobar_bank_slot basep basen gate lev gnd
xs_bank_unit_p basep up strap l=1.18p r=0.4677 $ half the plate, its metal5 and the metal1 bar
xs_bank_unit_n basen un strap l=1.18p r=0.4677 $ mirror of xs_bank_unit_p
xunit up un gate lev gnd lobar_bank_unit
.ends lobar_bank_slot

.subckt lobar_bank basep basen band0 band1 band2 voff gnd

xd1 gnd gnd gnd gnd gnd lobar_bank_unit $ dummy row at the top edge, under the ports

xs_bank_bus_1_p basep tap1p strap l=0.92p r=0.0185 $ bus from the port over the dummy row to the first tap
xs_bank_bus_1_n basen tap1n strap l=0.92p r=0.0185 $ as xs_bank_bus_1_p
xb2c1 tap1p tap1n band2 lev2 gnd lobar_bank_slot

xs_bank_bus_2_p tap1p tap2p strap l=0.79p r=0.0110 $ bus segment, one row pitch
xs_bank_bus_2_n tap1n tap2n strap l=0.79p r=0.0110 $ as xs_bank_bus_2_p
xb2c2 tap2p tap2n band2 lev2 gnd lobar_bank_slot

xs_bank_bus_3_p tap2p tap3p strap l=0.83p r=0.0110 $ bus segment, one row pitch
xs_bank_bus_3_n tap2n tap3n strap l=0.83p r=0.0110 $ as xs_bank_bus_3_p
xb2c3 tap3p tap3n band2 lev2 gnd lobar_bank_slot

xs_bank_bus_4_p tap3p tap4p strap l=0.85p r=0.0110 $ bus segment, one row pitch
xs_bank_bus_4_n tap3n tap4n strap l=0.85p r=0.0110 $ as xs_bank_bus_4_p
xb2c4 tap4p tap4n band2 lev2 gnd lobar_bank_slot

xs_bank_bus_5_p tap4p tap5p strap l=0.86p r=0.0110 $ bus segment, one row pitch
xs_bank_bus_5_n tap4n tap5n strap l=0.86p r=0.0110 $ as xs_bank_bus_5_p
xb2c5 tap5p tap5n band2 lev2 gnd lobar_bank_slot

xs_bank_bus_6_p tap5p tap6p strap l=0.86p r=0.0110 $ bus segment, one row pitch
xs_bank_bus_6_n tap5n tap6n strap l=0.86p r=0.0110 $ as xs_bank_bus_6_p
xb2c6 tap6p tap6n band2 lev2 gnd lobar_bank_slot

xs_bank_bus_7_p tap6p tap7p strap l=0.86p r=0.0110 $ bus segment, one row pitch
xs_bank_bus_7_n tap6n tap7n strap l=0.86p r=0.0110 $ as xs_bank_bus_7_p
xb2c7 tap7p tap7n band2 lev2 gnd lobar_bank_slot

xs_bank_bus_8_p tap7p tap8p strap l=0.86p r=0.0110 $ bus segment, one row pitch
xs_bank_bus_8_n tap7n tap8n strap l=0.86p r=0.0110 $ as xs_bank_bus_8_p
xb2c8 tap8p tap8n band2 lev2 gnd lobar_bank_slot

xs_bank_bus_9_p tap8p tap9p strap l=0.87p r=0.0110 $ bus segment, one row pitch
xs_bank_bus_9_n tap8n tap9n strap l=0.87p r=0.0110 $ as xs_bank_bus_9_p
xb1c1 tap9p tap9n band1 lev1 gnd lobar_bank_slot

xs_bank_bus_10_p tap9p tap10p strap l=0.87p r=0.0110 $ bus segment, one row pitch
xs_bank_bus_10_n tap9n tap10n strap l=0.87p r=0.0110 $ as xs_bank_bus_10_p
xb1c2 tap10p tap10n band1 lev1 gnd lobar_bank_slot

xs_bank_bus_11_p tap10p tap11p strap l=0.87p r=0.0110 $ bus segment, one row pitch
xs_bank_bus_11_n tap10n tap11n strap l=0.87p r=0.0110 $ as xs_bank_bus_11_p
xb1c3 tap11p tap11n band1 lev1 gnd lobar_bank_slot

xs_bank_bus_12_p tap11p tap12p strap l=0.87p r=0.0110 $ bus segment, one row pitch
xs_bank_bus_12_n tap11n tap12n strap l=0.87p r=0.0110 $ as xs_bank_bus_12_p
xb1c4 tap12p tap12n band1 lev1 gnd lobar_bank_slot

xs_bank_bus_13_p tap12p tap13p strap l=0.87p r=0.0110 $ bus segment, one row pitch
xs_bank_bus_13_n tap12n tap13n strap l=0.87p r=0.0110 $ as xs_bank_bus_13_p
xb0c1 tap13p tap13n band0 lev0 gnd lobar_bank_slot

xs_bank_bus_14_p tap13p tap14p strap l=0.87p r=0.0110 $ bus segment, one row pitch
xs_bank_bus_14_n tap13n tap14n strap l=0.87p r=0.0110 $ as xs_bank_bus_14_p
xb0c2 tap14p tap14n band0 lev0 gnd lobar_bank_slot

xd2 gnd gnd gnd gnd gnd lobar_bank_unit $ dummy row at the bottom, above the level cell

xlevel voff band0 band1 band2 lev0 lev1 lev2 gnd lobar_bank_level

* estimated bus wire loads, from the extraction of the bank when it was drawn as one cell with these buses:
* 3.9 ff from each bus to ground and 4.8 ff per side between them, split over the two ends of the ladder
xwbp basep gnd cparasitic c=1.95f
xwbn basen gnd cparasitic c=1.95f
xwtp tap14p gnd cparasitic c=1.95f
xwtn tap14n gnd cparasitic c=1.95f
xwpn basep basen cparasitic c=1.2f
xwtpn tap14p tap14n cparasitic c=1.2f
.ends lobar_bank

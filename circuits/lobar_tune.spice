.subckt lobar_tune basep basen vtunep vtunen band0 band1 band2 gnd

* varactors, p side
xvarp1 vtunep anodep anodep gnd npn13G2 Nx=8
xvarp2 vtunep anodep anodep gnd npn13G2 Nx=8
xvarp3 vtunep anodep anodep gnd npn13G2 Nx=8
xvarp4 vtunep anodep anodep gnd npn13G2 Nx=8
xvarp5 vtunep anodep anodep gnd npn13G2 Nx=8
xvarp6 vtunep anodep anodep gnd npn13G2 Nx=8
xvarp7 vtunep anodep anodep gnd npn13G2 Nx=8
xvarp8 vtunep anodep anodep gnd npn13G2 Nx=8
xcouplep basep anodep cap_cmim w=24u l=24u
xbiasp anodep vtunen gnd rppd w=0.5u l=19u

* varactors, n side
xvarn1 vtunep anoden anoden gnd npn13G2 Nx=8
xvarn2 vtunep anoden anoden gnd npn13G2 Nx=8
xvarn3 vtunep anoden anoden gnd npn13G2 Nx=8
xvarn4 vtunep anoden anoden gnd npn13G2 Nx=8
xvarn5 vtunep anoden anoden gnd npn13G2 Nx=8
xvarn6 vtunep anoden anoden gnd npn13G2 Nx=8
xvarn7 vtunep anoden anoden gnd npn13G2 Nx=8
xvarn8 vtunep anoden anoden gnd npn13G2 Nx=8
xcouplen basen anoden cap_cmim w=24u l=24u
xbiasn anoden vtunen gnd rppd w=0.5u l=19u

* band bit 0
xcapb0c1p basep b0c1p cap_cmim w=1.75u l=1.75u
xcapb0c1n basen b0c1n cap_cmim w=1.75u l=1.75u
xswb0c1 b0c1p band0 b0c1n gnd sg13_lv_nmos w=1.6u l=0.13u ng=2
xpullb0c1p b0c1p gnd gnd rppd w=0.5u l=20u
xpullb0c1n b0c1n gnd gnd rppd w=0.5u l=20u
xcapb0c2p basep b0c2p cap_cmim w=1.75u l=1.75u
xcapb0c2n basen b0c2n cap_cmim w=1.75u l=1.75u
xswb0c2 b0c2p band0 b0c2n gnd sg13_lv_nmos w=1.6u l=0.13u ng=2
xpullb0c2p b0c2p gnd gnd rppd w=0.5u l=20u
xpullb0c2n b0c2n gnd gnd rppd w=0.5u l=20u

* band bit 1
xcapb1c1p basep b1c1p cap_cmim w=1.75u l=1.75u
xcapb1c1n basen b1c1n cap_cmim w=1.75u l=1.75u
xswb1c1 b1c1p band1 b1c1n gnd sg13_lv_nmos w=1.6u l=0.13u ng=2
xpullb1c1p b1c1p gnd gnd rppd w=0.5u l=20u
xpullb1c1n b1c1n gnd gnd rppd w=0.5u l=20u
xcapb1c2p basep b1c2p cap_cmim w=1.75u l=1.75u
xcapb1c2n basen b1c2n cap_cmim w=1.75u l=1.75u
xswb1c2 b1c2p band1 b1c2n gnd sg13_lv_nmos w=1.6u l=0.13u ng=2
xpullb1c2p b1c2p gnd gnd rppd w=0.5u l=20u
xpullb1c2n b1c2n gnd gnd rppd w=0.5u l=20u
xcapb1c3p basep b1c3p cap_cmim w=1.75u l=1.75u
xcapb1c3n basen b1c3n cap_cmim w=1.75u l=1.75u
xswb1c3 b1c3p band1 b1c3n gnd sg13_lv_nmos w=1.6u l=0.13u ng=2
xpullb1c3p b1c3p gnd gnd rppd w=0.5u l=20u
xpullb1c3n b1c3n gnd gnd rppd w=0.5u l=20u
xcapb1c4p basep b1c4p cap_cmim w=1.75u l=1.75u
xcapb1c4n basen b1c4n cap_cmim w=1.75u l=1.75u
xswb1c4 b1c4p band1 b1c4n gnd sg13_lv_nmos w=1.6u l=0.13u ng=2
xpullb1c4p b1c4p gnd gnd rppd w=0.5u l=20u
xpullb1c4n b1c4n gnd gnd rppd w=0.5u l=20u

* band bit 2
xcapb2c1p basep b2c1p cap_cmim w=1.75u l=1.75u
xcapb2c1n basen b2c1n cap_cmim w=1.75u l=1.75u
xswb2c1 b2c1p band2 b2c1n gnd sg13_lv_nmos w=1.6u l=0.13u ng=2
xpullb2c1p b2c1p gnd gnd rppd w=0.5u l=20u
xpullb2c1n b2c1n gnd gnd rppd w=0.5u l=20u
xcapb2c2p basep b2c2p cap_cmim w=1.75u l=1.75u
xcapb2c2n basen b2c2n cap_cmim w=1.75u l=1.75u
xswb2c2 b2c2p band2 b2c2n gnd sg13_lv_nmos w=1.6u l=0.13u ng=2
xpullb2c2p b2c2p gnd gnd rppd w=0.5u l=20u
xpullb2c2n b2c2n gnd gnd rppd w=0.5u l=20u
xcapb2c3p basep b2c3p cap_cmim w=1.75u l=1.75u
xcapb2c3n basen b2c3n cap_cmim w=1.75u l=1.75u
xswb2c3 b2c3p band2 b2c3n gnd sg13_lv_nmos w=1.6u l=0.13u ng=2
xpullb2c3p b2c3p gnd gnd rppd w=0.5u l=20u
xpullb2c3n b2c3n gnd gnd rppd w=0.5u l=20u
xcapb2c4p basep b2c4p cap_cmim w=1.75u l=1.75u
xcapb2c4n basen b2c4n cap_cmim w=1.75u l=1.75u
xswb2c4 b2c4p band2 b2c4n gnd sg13_lv_nmos w=1.6u l=0.13u ng=2
xpullb2c4p b2c4p gnd gnd rppd w=0.5u l=20u
xpullb2c4n b2c4n gnd gnd rppd w=0.5u l=20u
xcapb2c5p basep b2c5p cap_cmim w=1.75u l=1.75u
xcapb2c5n basen b2c5n cap_cmim w=1.75u l=1.75u
xswb2c5 b2c5p band2 b2c5n gnd sg13_lv_nmos w=1.6u l=0.13u ng=2
xpullb2c5p b2c5p gnd gnd rppd w=0.5u l=20u
xpullb2c5n b2c5n gnd gnd rppd w=0.5u l=20u
xcapb2c6p basep b2c6p cap_cmim w=1.75u l=1.75u
xcapb2c6n basen b2c6n cap_cmim w=1.75u l=1.75u
xswb2c6 b2c6p band2 b2c6n gnd sg13_lv_nmos w=1.6u l=0.13u ng=2
xpullb2c6p b2c6p gnd gnd rppd w=0.5u l=20u
xpullb2c6n b2c6n gnd gnd rppd w=0.5u l=20u
xcapb2c7p basep b2c7p cap_cmim w=1.75u l=1.75u
xcapb2c7n basen b2c7n cap_cmim w=1.75u l=1.75u
xswb2c7 b2c7p band2 b2c7n gnd sg13_lv_nmos w=1.6u l=0.13u ng=2
xpullb2c7p b2c7p gnd gnd rppd w=0.5u l=20u
xpullb2c7n b2c7n gnd gnd rppd w=0.5u l=20u
xcapb2c8p basep b2c8p cap_cmim w=1.75u l=1.75u
xcapb2c8n basen b2c8n cap_cmim w=1.75u l=1.75u
xswb2c8 b2c8p band2 b2c8n gnd sg13_lv_nmos w=1.6u l=0.13u ng=2
xpullb2c8p b2c8p gnd gnd rppd w=0.5u l=20u
xpullb2c8n b2c8n gnd gnd rppd w=0.5u l=20u

.ends lobar_tune

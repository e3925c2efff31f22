.subckt lobar_var basep basen vtunep vtunen gnd

* varactors, p side, one row each under its own coupling plate
xvarp1 vtunep anodep anodep gnd npn13G2 Nx=10 selft=0 $ 6 x nx=10 gives about 103 fF per side through the coupling caps, one 18.6 um row per device on a 7.11 um pitch, no self-heating in a junction with no current
xvarp2 vtunep anodep anodep gnd npn13G2 Nx=10 selft=0 $ same as first
xvarp3 vtunep anodep anodep gnd npn13G2 Nx=10 selft=0 $ same as first
xvarp4 vtunep anodep anodep gnd npn13G2 Nx=10 selft=0 $ same as first
xvarp5 vtunep anodep anodep gnd npn13G2 Nx=10 selft=0 $ same as first
xvarp6 vtunep anodep anodep gnd npn13G2 Nx=10 selft=0 $ same as first
xcouplep1 basep anodep cap_cmim w=27.5u l=5.5u $ 228 fF, six plates give 1.37 pF, 12x the junctions, so the divider keeps about 90% of their change; 5.5 um fits the row pitch
xcouplep2 basep anodep cap_cmim w=27.5u l=5.5u $ same as first
xcouplep3 basep anodep cap_cmim w=27.5u l=5.5u $ same as first
xcouplep4 basep anodep cap_cmim w=27.5u l=5.5u $ same as first
xcouplep5 basep anodep cap_cmim w=27.5u l=5.5u $ same as first
xcouplep6 basep anodep cap_cmim w=27.5u l=5.5u $ same as first
xbiasp anodep vtunen gnd rppd w=0.5u l=4.5u $ 2.5 kohm, q near 130 from this load, anode time constant 3.4 ns with the 1.37 pF coupling caps

* varactors, n side, one row each under its own coupling plate
xvarn1 vtunep anoden anoden gnd npn13G2 Nx=10 selft=0 $ 6 x nx=10 gives about 103 fF per side through the coupling caps, one 18.6 um row per device on a 7.11 um pitch, no self-heating in a junction with no current
xvarn2 vtunep anoden anoden gnd npn13G2 Nx=10 selft=0 $ same as first
xvarn3 vtunep anoden anoden gnd npn13G2 Nx=10 selft=0 $ same as first
xvarn4 vtunep anoden anoden gnd npn13G2 Nx=10 selft=0 $ same as first
xvarn5 vtunep anoden anoden gnd npn13G2 Nx=10 selft=0 $ same as first
xvarn6 vtunep anoden anoden gnd npn13G2 Nx=10 selft=0 $ same as first
xcouplen1 basen anoden cap_cmim w=27.5u l=5.5u $ 228 fF, six plates give 1.37 pF, 12x the junctions, so the divider keeps about 90% of their change; 5.5 um fits the row pitch
xcouplen2 basen anoden cap_cmim w=27.5u l=5.5u $ same as first
xcouplen3 basen anoden cap_cmim w=27.5u l=5.5u $ same as first
xcouplen4 basen anoden cap_cmim w=27.5u l=5.5u $ same as first
xcouplen5 basen anoden cap_cmim w=27.5u l=5.5u $ same as first
xcouplen6 basen anoden cap_cmim w=27.5u l=5.5u $ same as first
xbiasn anoden vtunen gnd rppd w=0.5u l=4.5u $ 2.5 kohm, q near 130 from this load, anode time constant 3.4 ns with the 1.37 pF coupling caps

* no dummies: the p and n columns are mirror images, so each junction sees the same neighbours as its partner

.ends lobar_var

.subckt lobar_var basep basen vtunep vtunen gnd

* varactors, p side
xvarp1 vtunep anodep anodep gnd npn13G2 Nx=10 selft=0 $ 6 x nx=10 gives about 103 fF per side through the coupling cap on a shorter anode bus than 8 x nx=8, no self-heating in a junction with no current
xvarp2 vtunep anodep anodep gnd npn13G2 Nx=10 selft=0 $ same as first
xvarp3 vtunep anodep anodep gnd npn13G2 Nx=10 selft=0 $ same as first
xvarp4 vtunep anodep anodep gnd npn13G2 Nx=10 selft=0 $ same as first
xvarp5 vtunep anodep anodep gnd npn13G2 Nx=10 selft=0 $ same as first
xvarp6 vtunep anodep anodep gnd npn13G2 Nx=10 selft=0 $ same as first
xcouplep basep anodep cap_cmim w=30u l=30u $ 1.36 pF, 12x the junctions, so the divider keeps about 90% of their change
xbiasp anodep vtunen gnd rppd w=0.5u l=4.5u $ 2.5 kohm, q near 130 from this load, anode time constant 3.8 ns with the 1.36 pF coupling cap

* varactors, n side
xvarn1 vtunep anoden anoden gnd npn13G2 Nx=10 selft=0 $ 6 x nx=10 gives about 103 fF per side through the coupling cap on a shorter anode bus than 8 x nx=8, no self-heating in a junction with no current
xvarn2 vtunep anoden anoden gnd npn13G2 Nx=10 selft=0 $ same as first
xvarn3 vtunep anoden anoden gnd npn13G2 Nx=10 selft=0 $ same as first
xvarn4 vtunep anoden anoden gnd npn13G2 Nx=10 selft=0 $ same as first
xvarn5 vtunep anoden anoden gnd npn13G2 Nx=10 selft=0 $ same as first
xvarn6 vtunep anoden anoden gnd npn13G2 Nx=10 selft=0 $ same as first
xcouplen basen anoden cap_cmim w=30u l=30u $ 1.36 pF, 12x the junctions, so the divider keeps about 90% of their change
xbiasn anoden vtunen gnd rppd w=0.5u l=4.5u $ 2.5 kohm, q near 130 from this load, anode time constant 3.8 ns with the 1.36 pF coupling cap

* layout dummies, every terminal on gnd
xvardp1 gnd gnd gnd gnd npn13G2 Nx=10 selft=0 $ dummy above the p varactor column
xvardp2 gnd gnd gnd gnd npn13G2 Nx=10 selft=0 $ dummy below the p varactor column
xvardn1 gnd gnd gnd gnd npn13G2 Nx=10 selft=0 $ dummy above the n varactor column
xvardn2 gnd gnd gnd gnd npn13G2 Nx=10 selft=0 $ dummy below the n varactor column

.ends lobar_var

.subckt lobar_var basep basen vtunep vtunen hold gnd

* varactors, p side, in columns under one coupling plate
xvarp1 vtunep anodep anodep gnd npn13G2 Nx=10 selft=0 $ 6 x nx=10 gives about 103 fF per side through the coupling cap, one column each on a 6.2 um pitch with the collector towards the axis, no self-heating in a junction with no current
xvarp2 vtunep anodep anodep gnd npn13G2 Nx=10 selft=0 $ same as first
xvarp3 vtunep anodep anodep gnd npn13G2 Nx=10 selft=0 $ same as first
xvarp4 vtunep anodep anodep gnd npn13G2 Nx=10 selft=0 $ same as first
xvarp5 vtunep anodep anodep gnd npn13G2 Nx=10 selft=0 $ same as first
xvarp6 vtunep anodep anodep gnd npn13G2 Nx=10 selft=0 $ same as first
xcouplep basep anodep cap_cmim w=37u l=24.5u $ 1.36 pF, 12x the junctions, so the divider keeps about 90% of their change; 37 um spans the six columns
xbiasp anodep vtunen gnd rppd w=0.5u l=4.5u $ 2.5 kohm, q near 130 from this load, anode time constant 3.4 ns with the coupling cap

* varactors, n side, in columns under one coupling plate
xvarn1 vtunep anoden anoden gnd npn13G2 Nx=10 selft=0 $ 6 x nx=10 gives about 103 fF per side through the coupling cap, one column each on a 6.2 um pitch with the collector towards the axis, no self-heating in a junction with no current
xvarn2 vtunep anoden anoden gnd npn13G2 Nx=10 selft=0 $ same as first
xvarn3 vtunep anoden anoden gnd npn13G2 Nx=10 selft=0 $ same as first
xvarn4 vtunep anoden anoden gnd npn13G2 Nx=10 selft=0 $ same as first
xvarn5 vtunep anoden anoden gnd npn13G2 Nx=10 selft=0 $ same as first
xvarn6 vtunep anoden anoden gnd npn13G2 Nx=10 selft=0 $ same as first
xcouplen basen anoden cap_cmim w=37u l=24.5u $ 1.36 pF, 12x the junctions, so the divider keeps about 90% of their change; 37 um spans the six columns
xbiasn anoden vtunen gnd rppd w=0.5u l=4.5u $ 2.5 kohm, q near 130 from this load, anode time constant 3.4 ns with the coupling cap

* anode hold
xholdp anodep holdbp gnd gnd npn13G2 Nx=1 selft=0 $ saturates on hold and keeps the anode below its cathode while the base steps up, 3 fF on the anode when off
xrholdp hold holdbp gnd rhigh w=0.5u l=1.8u $ about 5.6 kohm, up to 80 ua of base current at -40 c, where the vbe is highest
xholdn anoden holdbn gnd gnd npn13G2 Nx=1 selft=0 $ as xholdp
xrholdn hold holdbn gnd rhigh w=0.5u l=1.8u $ as xrholdp

* no dummies: the p and n halves are mirror images, so each junction sees the same neighbours as its partner

.ends lobar_var

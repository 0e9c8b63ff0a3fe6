.subckt loopfilter cp vtune c1 preset vdd vss
* Multi-finger junctions are region estimates: as=ad=w*0.145u and ps=pd=w.

* RELEASE COMPENSATION
* Closing the preset gates takes their channel and overlap charge from C1, 0.5 to 0.8 mV. pb1 rises
* once the gates are off and returns about the same charge through XCK.
XMI1P pb1 preset vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMI1N pb1 preset vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XCK c1 pb1 cap_cmim w=6.3u l=6.3u $ 60 fF, 68 fC at 1.14 V

* FILTER
XR1 cp c1 vss rppd w=1u l=77.6u b=0 $ 20 k
XR3 cp vtune vss rppd w=1u l=30.87u b=0 $ 8 k
XC2 cp vss cap_cmim w=50u l=66.5u $ one 5 pF unit
XC3 vtune vss cap_cmim w=18u l=18.5u $ 0.5 pF

* C1 FROM 20 UNITS OF 5 PF
XC1U01 c1 vss cap_cmim w=50u l=66.5u
XC1U02 c1 vss cap_cmim w=50u l=66.5u
XC1U03 c1 vss cap_cmim w=50u l=66.5u
XC1U04 c1 vss cap_cmim w=50u l=66.5u
XC1U05 c1 vss cap_cmim w=50u l=66.5u
XC1U06 c1 vss cap_cmim w=50u l=66.5u
XC1U07 c1 vss cap_cmim w=50u l=66.5u
XC1U08 c1 vss cap_cmim w=50u l=66.5u
XC1U09 c1 vss cap_cmim w=50u l=66.5u
XC1U10 c1 vss cap_cmim w=50u l=66.5u
XC1U11 c1 vss cap_cmim w=50u l=66.5u
XC1U12 c1 vss cap_cmim w=50u l=66.5u
XC1U13 c1 vss cap_cmim w=50u l=66.5u
XC1U14 c1 vss cap_cmim w=50u l=66.5u
XC1U15 c1 vss cap_cmim w=50u l=66.5u
XC1U16 c1 vss cap_cmim w=50u l=66.5u
XC1U17 c1 vss cap_cmim w=50u l=66.5u
XC1U18 c1 vss cap_cmim w=50u l=66.5u
XC1U19 c1 vss cap_cmim w=50u l=66.5u
XC1U20 c1 vss cap_cmim w=50u l=66.5u

* PRESET DIVIDER
* Only the footer switches. While preset is low the divider rests at vdd, so the off gates see a
* negative gate-source voltage and C1 is tied to no leaking device. A gated header leaked 230 nA
* into C1 at ff, 105 C and 1.14 V through the keeper resistor that then held mid at C1.
XMHP top vss vdd vdd sg13_lv_pmos w=60u l=0.13u ng=12 as=8.7p ad=8.7p ps=60u pd=60u $ always on, about 35 ohm, tracks the footer
XRDT top mid vss rppd w=10u l=8u b=0 $ 215 ohm
XRDB mid bot vss rppd w=10u l=8u b=0
XMFN bot preset vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=2.9p ad=2.9p ps=20u pd=20u $ matches the header drop

* PRESET GATES
* NMOS alone, at l=0.25u: near mid-rail the PMOS adds little, and at ss and -40 C a
* minimum-length NMOS has too high a threshold to pass vdd/2.
XMS1 c1 preset mid vss sg13_lv_nmos w=100u l=0.25u ng=20 as=14.5p ad=14.5p ps=100u pd=100u $ about 45 ohm
XMSC cp preset mid vss sg13_lv_nmos w=4u l=0.25u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ small, keeps cp light
XMSV vtune preset mid vss sg13_lv_nmos w=1u l=0.25u as=0.29p ad=0.29p ps=2.58u pd=2.58u
.ends loopfilter

.subckt loopfilter cp vtune preset vdd vss
* Multi-finger junctions are region estimates: as=ad=w*0.145u and ps=pd=w.

* DIVIDER ENABLE
* The preset gates open while preset is still near 1 V, ahead of the footer and of the header
* behind this inverter, so the divider turning off does not reach C1. Tied straight to C1, the
* divider dumped about 0.3 pC into it through the header-footer skew.
XMI1P pb1 preset vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ drives the 60u header
XMI1N pb1 preset vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* FILTER
XR1 cp c1node vss rppd w=1u l=77.6u b=0 $ 20 k
XR3 cp vtune vss rppd w=1u l=30.87u b=0 $ 8 k
XC2 cp vss cap_cmim w=50u l=66.5u $ one 5 pF unit
XC3 vtune vss cap_cmim w=18u l=18.5u $ 0.5 pF

* C1 FROM 20 UNITS OF 5 PF
XC1U01 c1node vss cap_cmim w=50u l=66.5u
XC1U02 c1node vss cap_cmim w=50u l=66.5u
XC1U03 c1node vss cap_cmim w=50u l=66.5u
XC1U04 c1node vss cap_cmim w=50u l=66.5u
XC1U05 c1node vss cap_cmim w=50u l=66.5u
XC1U06 c1node vss cap_cmim w=50u l=66.5u
XC1U07 c1node vss cap_cmim w=50u l=66.5u
XC1U08 c1node vss cap_cmim w=50u l=66.5u
XC1U09 c1node vss cap_cmim w=50u l=66.5u
XC1U10 c1node vss cap_cmim w=50u l=66.5u
XC1U11 c1node vss cap_cmim w=50u l=66.5u
XC1U12 c1node vss cap_cmim w=50u l=66.5u
XC1U13 c1node vss cap_cmim w=50u l=66.5u
XC1U14 c1node vss cap_cmim w=50u l=66.5u
XC1U15 c1node vss cap_cmim w=50u l=66.5u
XC1U16 c1node vss cap_cmim w=50u l=66.5u
XC1U17 c1node vss cap_cmim w=50u l=66.5u
XC1U18 c1node vss cap_cmim w=50u l=66.5u
XC1U19 c1node vss cap_cmim w=50u l=66.5u
XC1U20 c1node vss cap_cmim w=50u l=66.5u

* PRESET DIVIDER
XMHP top pb1 vdd vdd sg13_lv_pmos w=60u l=0.13u ng=12 as=8.7p ad=8.7p ps=60u pd=60u $ about 35 ohm
XRDT top mid vss rppd w=10u l=8u b=0 $ 215 ohm
XRDB mid bot vss rppd w=10u l=8u b=0
XMFN bot preset vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=2.9p ad=2.9p ps=20u pd=20u $ matches the header drop
* Keeps mid, top and bot defined while the divider is off.
XRK mid c1node vss rppd w=0.5u l=38u b=0 $ 20 k

* PRESET GATES
* NMOS alone, at l=0.25u: near mid-rail the PMOS adds little, and at ss and -40 C a
* minimum-length NMOS has too high a threshold to pass vdd/2.
XMS1 c1node preset mid vss sg13_lv_nmos w=100u l=0.25u ng=20 as=14.5p ad=14.5p ps=100u pd=100u $ about 45 ohm
XMSC cp preset mid vss sg13_lv_nmos w=4u l=0.25u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ small, keeps cp light
XMSV vtune preset mid vss sg13_lv_nmos w=1u l=0.25u as=0.29p ad=0.29p ps=2.58u pd=2.58u
.ends loopfilter

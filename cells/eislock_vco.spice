.subckt eislock_vco vctrl band3 band2 band1 band0 vco vdd vss

* VOLTAGE TO CURRENT
* Rfixed sets a floor current under the Nvin branch, so each band spans about 40% of its centre
* over 0.25 to 0.45 V at tt instead of the whole range. The share left to Nvin keeps the spans
* at 28% hot and 55% cold, inside the pump trim's reach.
Nvin mirror_gate vctrl degen vss nmos_lvt nfin=5000                $ weak inversion, gm*Rdegen above 2 at 0.25 V
Rdegen degen vss {340*rscale}
Rfixed mirror_gate vss {1200*rscale}

* RING FEED MIRROR
* Each side is two devices in series in place of a longer gate, for lower flicker noise
Npref1 ref_mid mirror_gate vdd vdd pmos_lvt nfin=800               $ 1:8 reference, 0.6 to 1.05 mA
Npref2 mirror_gate mirror_gate ref_mid vdd pmos_lvt nfin=800       $ low vsg keeps Nvin saturated at ss
Npout1 out_mid mirror_gate vdd vdd pmos_lvt nfin=6400              $ 4.7 to 8.4 mA into the ring
Npout2 ring_feed mirror_gate out_mid vdd pmos_lvt nfin=6400        $ saturated with 0.22 V at ss

* THREE-STAGE RING
Nringp1 ring2 ring1 ring_feed vdd pmos_lvt nfin=2400               $ ring_feed 0.34 to 0.39 V
Nringn1 ring2 ring1 vss vss nmos_lvt nfin=2400                     $ matches pmos, symmetric edges
Nringp2 ring3 ring2 ring_feed vdd pmos_lvt nfin=2400               $ ring_feed 0.34 to 0.39 V
Nringn2 ring3 ring2 vss vss nmos_lvt nfin=2400                     $ matches pmos, symmetric edges
Nringp3 ring1 ring3 ring_feed vdd pmos_lvt nfin=2400               $ ring_feed 0.34 to 0.39 V
Nringn3 ring1 ring3 vss vss nmos_lvt nfin=2400                     $ matches pmos, symmetric edges

* FIXED NODE CAPACITANCE
* With the ring devices this sets the band 0 capacitance, and so the 21% top step at tt against
* Cbank_0. Band 0 reaches 7.3 GHz at 0.45 V with slow devices at -40 C.
Cfix1 ring1 vss {320f*cscale}
Cfix2 ring2 vss {320f*cscale}
Cfix3 ring3 vss {320f*cscale}

* BAND BANK ON RING1
* The unit keeps band 15 at 0.25 V down at 3.5 GHz with fast devices at 125 C, where the ring
* runs fastest for a given control.
Cbank1_0 ring1 bank1_0 {150f*1*cscale}
Nsw1_0 bank1_0 band0 vss vss nmos_lvt nfin=122                     $ 46 ohm, 7 ps with its capacitor
Cbank1_1 ring1 bank1_1 {150f*2*cscale}
Nsw1_1 bank1_1 band1 vss vss nmos_lvt nfin=244                     $ scaled with its capacitor
Cbank1_2 ring1 bank1_2 {150f*4*cscale}
Nsw1_2 bank1_2 band2 vss vss nmos_lvt nfin=488                     $ scaled with its capacitor
Cbank1_3 ring1 bank1_3 {150f*8*cscale}
Nsw1_3 bank1_3 band3 vss vss nmos_lvt nfin=976                     $ scaled with its capacitor

* BAND BANK ON RING2
Cbank2_0 ring2 bank2_0 {150f*1*cscale}
Nsw2_0 bank2_0 band0 vss vss nmos_lvt nfin=122                     $ 46 ohm, 7 ps with its capacitor
Cbank2_1 ring2 bank2_1 {150f*2*cscale}
Nsw2_1 bank2_1 band1 vss vss nmos_lvt nfin=244                     $ scaled with its capacitor
Cbank2_2 ring2 bank2_2 {150f*4*cscale}
Nsw2_2 bank2_2 band2 vss vss nmos_lvt nfin=488                     $ scaled with its capacitor
Cbank2_3 ring2 bank2_3 {150f*8*cscale}
Nsw2_3 bank2_3 band3 vss vss nmos_lvt nfin=976                     $ scaled with its capacitor

* BAND BANK ON RING3
Cbank3_0 ring3 bank3_0 {150f*1*cscale}
Nsw3_0 bank3_0 band0 vss vss nmos_lvt nfin=122                     $ 46 ohm, 7 ps with its capacitor
Cbank3_1 ring3 bank3_1 {150f*2*cscale}
Nsw3_1 bank3_1 band1 vss vss nmos_lvt nfin=244                     $ scaled with its capacitor
Cbank3_2 ring3 bank3_2 {150f*4*cscale}
Nsw3_2 bank3_2 band2 vss vss nmos_lvt nfin=488                     $ scaled with its capacitor
Cbank3_3 ring3 bank3_3 {150f*8*cscale}
Nsw3_3 bank3_3 band3 vss vss nmos_lvt nfin=976                     $ scaled with its capacitor

* LEVEL RESTORER
* Rbias holds the first inverter at its own trip point, so the duty cycle follows how close that
* point is to vdd/2. Keep both inverters at the 5:4 pmos to nmos ratio that puts it there.
Ccouple ring1 restore_in {5f*cscale}
Rbias restore_mid restore_in {100k*rscale}
Nrestp1 restore_mid restore_in vdd vdd pmos_lvt nfin=5             $ 5:4 trip point at vdd/2
Nrestn1 restore_mid restore_in vss vss nmos_lvt nfin=4             $ small load on Ccouple
Nrestp2 vco restore_mid vdd vdd pmos_lvt nfin=10                   $ 5:4 trip point at vdd/2
Nrestn2 vco restore_mid vss vss nmos_lvt nfin=8                    $ drives divider and buffer inputs

* WIRE LOAD
Cw_mirror_gate mirror_gate vss {cwire}
Cw_degen degen vss {cwire}
Cw_ref_mid ref_mid vss {cwire}
Cw_out_mid out_mid vss {cwire}
Cw_ring_feed ring_feed vss {cwire}
Cw_ring1 ring1 vss {cwire}
Cw_ring2 ring2 vss {cwire}
Cw_ring3 ring3 vss {cwire}
Cw_bank1_0 bank1_0 vss {cwire}
Cw_bank1_1 bank1_1 vss {cwire}
Cw_bank1_2 bank1_2 vss {cwire}
Cw_bank1_3 bank1_3 vss {cwire}
Cw_bank2_0 bank2_0 vss {cwire}
Cw_bank2_1 bank2_1 vss {cwire}
Cw_bank2_2 bank2_2 vss {cwire}
Cw_bank2_3 bank2_3 vss {cwire}
Cw_bank3_0 bank3_0 vss {cwire}
Cw_bank3_1 bank3_1 vss {cwire}
Cw_bank3_2 bank3_2 vss {cwire}
Cw_bank3_3 bank3_3 vss {cwire}
Cw_restore_in restore_in vss {cwire}
Cw_restore_mid restore_mid vss {cwire}
Cw_vco vco vss {cwire}

.ends eislock_vco

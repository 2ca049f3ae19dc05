* Gate-switched charge pump, Icp = 5 x ibias (0.5 mA at tt)

.subckt cp up dn en clip preset out ibias vpre vdd vss

* Every mirror device uses 2 um fingers. Current per um in this kit rises with finger width,
* so ratios only hold between equal fingers.

* up path
* 12 um series NMOS for a fast leading edge, 6 um PMOS keeps the pin near 25 fF
xup_nand_p1 up_n up vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u
xup_nand_p2 up_n pulse_en vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u
xup_nand_n1 up_n up up_stack vss sg13_lv_nmos w=12u l=0.13u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u
xup_nand_n2 up_stack pulse_en vss vss sg13_lv_nmos w=12u l=0.13u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u
* fan-out about 3 into the split
xup_buf_p up_e up_n vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u
xup_buf_n up_e up_n vss vss sg13_lv_nmos w=6u l=0.13u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u
* An inverter and an always-on pass gate give complements with matched delay, after
* "Study and Design of a Low-Power Phase-Locked Loop for ISM Applications", section 4.2.
xup_inv_p up_inv up_e vdd vdd sg13_lv_pmos w=18u l=0.13u ng=9 ad=3.72p as=3.72p pd=23.72u ps=23.72u
* NMOS doubled, since up_inv also turns on the kick driver's PMOS
xup_inv_n up_inv up_e vss vss sg13_lv_nmos w=12u l=0.13u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u
xup_pass_n up_e vdd up_pass vss sg13_lv_nmos w=6u l=0.13u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u
xup_pass_p up_e vss up_pass vdd sg13_lv_pmos w=12u l=0.13u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u
* each driver is strong on the edge that turns the source on
xup_on_p up_on up_inv vdd vdd sg13_lv_pmos w=36u l=0.13u ng=18 ad=6.84p as=7.44p pd=42.84u ps=47.44u
xup_on_n up_on up_inv vss vss sg13_lv_nmos w=12u l=0.13u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u
xup_onb_p up_onb up_pass vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12 ad=4.56p as=5.16p pd=28.56u ps=33.16u
xup_onb_n up_onb up_pass vss vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u

* dn path, same sizes
xdn_nand_p1 dn_n dn vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u
xdn_nand_p2 dn_n pulse_en vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u
xdn_nand_n1 dn_n dn dn_stack vss sg13_lv_nmos w=12u l=0.13u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u
xdn_nand_n2 dn_stack pulse_en vss vss sg13_lv_nmos w=12u l=0.13u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u
xdn_buf_p dn_e dn_n vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u
xdn_buf_n dn_e dn_n vss vss sg13_lv_nmos w=6u l=0.13u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u
xdn_inv_p dn_inv dn_e vdd vdd sg13_lv_pmos w=18u l=0.13u ng=9 ad=3.72p as=3.72p pd=23.72u ps=23.72u
xdn_inv_n dn_inv dn_e vss vss sg13_lv_nmos w=6u l=0.13u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u
xdn_pass_n dn_e vdd dn_pass vss sg13_lv_nmos w=6u l=0.13u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u
xdn_pass_p dn_e vss dn_pass vdd sg13_lv_pmos w=12u l=0.13u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u
xdn_on_p dn_on dn_inv vdd vdd sg13_lv_pmos w=36u l=0.13u ng=18 ad=6.84p as=7.44p pd=42.84u ps=47.44u
xdn_on_n dn_on dn_inv vss vss sg13_lv_nmos w=12u l=0.13u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u
xdn_onb_p dn_onb dn_pass vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12 ad=4.56p as=5.16p pd=28.56u ps=33.16u
xdn_onb_n dn_onb dn_pass vss vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u

* clip
* With clip high, an up or dn pulse that runs alone for the clip time takes pulse_en low, which
* turns both sides off through their input NANDs, as the end of a pulse does. A stack conducts
* while its own side's buffer output (up_e, dn_e) and the other side's NAND output are high, and
* discharges clip_timer. The kill takes up_e and dn_e low, so the timer then floats low until the
* PFD's reset takes both pins low and the precharge lets the pump go. The lone parts of a locked
* pulse (the phase error and the skew at the reset) take tens of ps of the clip time, and the timer
* recharges between pulses.
* The stacks hang on the pump's own buffers and pulse_en is held hard. With the stacks on the PFD's
* outputs and a softer pulse_en, which let one side's NAND edges reach the other, the small-signal
* gain at slow rose from 1.080 to 1.101 times the pulsed gain (pump bench, schematic).
* 1.0 um, since narrower stacks spread more over the corners, as in lockdet's sample delay
xclip_up_n1 clip_timer up_e clip_up_s1 vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xclip_up_n2 clip_up_s1 dn_n clip_up_s2 vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xclip_up_n3 clip_up_s2 clip vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xclip_dn_n1 clip_timer dn_e clip_dn_s1 vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xclip_dn_n2 clip_dn_s1 up_n clip_dn_s2 vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xclip_dn_n3 clip_dn_s2 clip vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* precharge while up and dn are both low
* Two stacks in mirror order, so that each pin sees the same load. Narrow to keep load off the
* PFD's outputs, and still fast enough to recharge the timer within a reference cycle.
xclip_pre_p1 clip_pre1 up vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xclip_pre_p2 clip_timer dn clip_pre1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xclip_pre_p3 clip_pre2 dn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xclip_pre_p4 clip_timer up clip_pre2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* hold while clip is low
* With clip low the timer is held up, so the pump runs exactly as without the clip. The hold goes
* through clip_fired, so a timer that has fired stays low when clip falls, and with a stopped
* reference the side that is still high waits for the precharge as it would with clip high.
* The bleed makes the running state the only DC solution with clip low. Without it the operating
* point at fast came out clipped with up held high. Its gates sit on source_kick, because on
* source_bias they tied the keeper to the trim loop and the pump's DC deck found no operating
* point at tt and 0.75 V. A clipped side then goes 0.6, 1.1 and 1.8 us after clip falls at fast,
* tt and slow if up and dn never both fall (scratch deck of the pump alone, schematic).
* The clip switch sits next to the timer, so that with clip high the keeper and the bleed's long
* channels are cut off from it. On the timer side they made the clip about 40 ps later at slow.
xclip_off_p clip_timer clip clip_hold vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xclip_keep_p clip_hold clip_fired vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xclip_leak_p1 clip_leak1 source_kick vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xclip_leak_p2 clip_leak2 source_kick clip_leak1 vdd sg13_lv_pmos w=0.15u l=20u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xclip_leak_p3 clip_hold source_kick clip_leak2 vdd sg13_lv_pmos w=0.15u l=20u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* timer capacitor, which sets the clip time
* A pair is cut once its lone part passes 200 to 225 ps at fast, 250 to 275 ps at tt and 350 to
* 375 ps at slow, past lockdet's flag threshold at each corner (pairs from 1 kOhm drives in a scratch
* deck of the pump alone, schematic).
xclip_c vss clip_timer vss vss sg13_lv_nmos w=2.0u l=1.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* A strong PMOS puts the trip point high, so the timer's slow fall is cut early and fast.
xclip_sense_p clip_fired clip_timer vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xclip_sense_n clip_fired clip_timer vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* pulse_en = nor(en_b, clip_fired) into 36 um of NAND gates. The wide NMOS makes the cut fast, and
* the PMOS hold pulse_en against the NAND edges that couple into it.
xclip_nor_p1 pulse_en_s en_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xclip_nor_p2 pulse_en clip_fired pulse_en_s vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
* the enable alone, which is never timed
xclip_nor_n1 pulse_en en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xclip_nor_n2 pulse_en clip_fired vss vss sg13_lv_nmos w=6u l=0.13u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u

* source gate switches
* The off switches only hold the gates between pulses, since the kicks carry the swing. Wider ones
* pulled a gate toward its rail at turn-off while the pass switches were still on, which pumped
* charge into source_bias and sink_bias every pulse and held a locked pump's current 5 to 9 %
* under its DC value (pump bench, tt, schematic).
xsrc_off source_gate up_on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsrc_on_p source_gate up_onb source_bias vdd sg13_lv_pmos w=40u l=0.13u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xsrc_on_n source_gate up_on source_bias vss sg13_lv_nmos w=20u l=0.13u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u

* sink gate switches
xsnk_off sink_gate dn_onb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsnk_on_n sink_gate dn_on sink_bias vss sg13_lv_nmos w=40u l=0.13u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xsnk_on_p sink_gate dn_onb sink_bias vdd sg13_lv_pmos w=20u l=0.13u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u

* kick rails
* The kick drivers swing between vdd and source_kick, and between sink_kick and vss, so each gate
* step follows its bias line over process, supply and temperature. Kicks of a fixed share of vdd
* overshot the bias at slow, where a locked up pulse then carried 1.40 times its DC charge rate
* (pump_fit, slow, schematic). Each rail is a diode copy of its bias line at the same 100 uA, and
* the gate charge goes into the rail's decoupling rather than into the bias lines.
* The kick capacitors pass a little less than the whole step, so each diode is narrower or longer
* than a true copy and its rail sits that much further from its supply.
xkick_pref source_kick source_kick vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xkick_ncopy_casc source_kick ibias kick_ncopy_mid vss sg13_lv_nmos w=16u l=0.3u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u
xkick_ncopy kick_ncopy_mid sink_bias vss vss sg13_lv_nmos w=8u l=0.2u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
xkick_nref sink_kick sink_kick vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xkick_pcopy_casc sink_kick source_casc_bias kick_pcopy_mid vdd sg13_lv_pmos w=40u l=0.2u ng=20 ad=7.6p as=8.2p pd=47.6u ps=52.2u
xkick_pcopy kick_pcopy_mid source_bias vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10 ad=3.8p as=4.4p pd=23.8u ps=28.4u
* rail decoupling, about 3.5 and 2.4 pF
xc_source_kick vdd source_kick cap_cmim w=48u l=48u
xc_sink_kick sink_kick vss cap_cmim w=40u l=40u

* kick drivers, in parallel with up_onb and dn_on
* Pulling down to a rail near mid-supply, the NMOS has only about 0.55 V of gate drive. The PMOS
* beside it sits in its own well, tied to up_kick, which keeps its threshold low near the end of
* the swing and makes it the main pull-down.
xup_kick_p up_kick up_pass vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u
xup_kick_n up_kick up_pass source_kick vss sg13_lv_nmos w=24u l=0.13u ng=12 ad=4.56p as=5.16p pd=28.56u ps=33.16u
xup_kick_h source_kick up_inv up_kick up_kick sg13_lv_pmos w=64u l=0.13u ng=32 ad=12.16p as=12.76p pd=76.16u ps=80.76u
* an NMOS pull-up, since a PMOS from a 0.5 V rail would barely turn on
xdn_kick_p sink_kick dn_pass dn_kick vss sg13_lv_nmos w=12u l=0.13u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u
xdn_kick_n dn_kick dn_inv vss vss sg13_lv_nmos w=6u l=0.13u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u

* kick capacitors
* They carry most of each gate's swing, so the switches only trim the last few mV. The source
* kick is sized at slow for a pulsed gain near 1 at the locked width.
xsrc_kick up_kick source_gate cap_cmim w=24u l=24u
xsnk_kick dn_kick sink_gate cap_cmim w=12u l=12u

* The mid kicks step each cascode source when the gate switches, which cuts the cascode off at
* once. Without them the cascode drains its source node into out for nanoseconds. The sink's is
* the larger, and the two sizes set which side carries more charge for equal widths: each um on
* the source kick moves the offset of zero net charge about 10 ps toward a later fb, and each um
* off the sink's about 5 ps (pump bench, tt, schematic). A source kick of 3 um left a long up tail
* that raised the spur from -74 to -54 dBc, and a sink kick of 9 um overshot dn's current by 5 %
* at turn-on (the same bench).
xsrc_mid_kick up_on source_mid cap_cmim w=6.8u l=6.8u
xsnk_mid_kick dn_onb sink_mid cap_cmim w=7u l=7u

* switched source and sink
* Only the lower gates switch. The cascode gates hold still while en is high, so no switched gate
* reaches out through Cgd.
* source gm/ID about 13, cascode 200/0.2 keeps the window end (0.85 V at 1.14 V) in saturation
xsource source_mid source_gate vdd vdd sg13_lv_pmos w=100u l=0.13u ng=50 ad=19p as=19.6p pd=119u ps=123.6u
xsource_casc out source_casc source_mid vdd sg13_lv_pmos w=200u l=0.2u ng=100 ad=38p as=38.6p pd=238u ps=242.6u
* sink gm/ID about 11; lv NMOS gm/gds is only 33 even at L = 1 um (lv_nmos table), hence the cascode
xsink_casc out sink_casc sink_mid vss sg13_lv_nmos w=80u l=0.3u ng=40 ad=15.2p as=15.8p pd=95.2u ps=99.8u
xsink sink_mid sink_gate vss vss sg13_lv_nmos w=40u l=0.2u ng=20 ad=7.6p as=8.2p pd=47.6u ps=52.2u

* references, 1/5 of the output devices
* The rsil drop (0.17 V, flat because ibias scales as 1/R(rsil)) sets the Vds of the lower devices.
xrn ibias sink_bias vss rsil w=0.5u l=122.5u
xref_casc sink_bias ibias ref_mid vss sg13_lv_nmos w=16u l=0.3u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u
xref ref_mid sink_bias vss vss sg13_lv_nmos w=8u l=0.2u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
xcopy_casc source_casc_bias ibias copy_mid vss sg13_lv_nmos w=16u l=0.3u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u
xcopy copy_mid sink_bias vss vss sg13_lv_nmos w=8u l=0.2u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
xrp source_bias source_casc_bias vss rsil w=0.5u l=122.5u
xpref_casc source_bias source_casc_bias pref_mid vdd sg13_lv_pmos w=40u l=0.2u ng=20 ad=7.6p as=8.2p pd=47.6u ps=52.2u
xpref pref_mid source_bias vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10 ad=3.8p as=4.4p pd=23.8u ps=28.4u

* en low takes the cascode gates to the rails, so each side is two stacked off devices. The
* cascode gates carry no decoupling of their own and the passes are wide, so after en rises they
* settle with the bias lines instead of starving the pump for tens of ns.
xen_inv_p en_b en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xen_inv_n en_b en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsrc_casc_on source_casc en source_casc_bias vss sg13_lv_nmos w=10u l=0.13u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xsrc_casc_off source_casc en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsnk_casc_on sink_casc en_b ibias vdd sg13_lv_pmos w=20u l=0.13u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xsnk_casc_off sink_casc en_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* replica
* A copy of the source and sink at 1/5 with the gates of a pulse. The trim amplifiers hold its
* node at out and steer current into source_bias until its source and sink currents are equal,
* so up and dn match at whatever voltage the loop locks. Behind their cascodes the sink still
* rises about 30 uA/V and the source falls about 10 uA/V at slow. The replica stays on with en
* low, so the trim is already in place when en rises.
xrep_source rep_source_mid source_bias vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10 ad=3.8p as=4.4p pd=23.8u ps=28.4u
xrep_source_casc rep source_casc_bias rep_source_mid vdd sg13_lv_pmos w=40u l=0.2u ng=20 ad=7.6p as=8.2p pd=47.6u ps=52.2u
xrep_sink_casc rep ibias rep_sink_mid vss sg13_lv_nmos w=16u l=0.3u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u
xrep_sink rep_sink_mid sink_bias vss vss sg13_lv_nmos w=8u l=0.2u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
* Dominant pole of the trim loop, about 0.5 pF. The pulses lift source_bias by about 7 mV at
* slow and the trim takes that out again, so it must settle within a few reference cycles. With
* 2 pF it took about 50 ns, and the locked charge still drifted through the gains run.
xc_rep rep vss cap_cmim w=18u l=18u

* out sense, about 200 kOhm and 0.5 pF
* The filter keeps each pulse's step on out away from the trim, which would otherwise move
* source_bias during the pulse. No DC current flows in it.
xr_sense out out_sense vss rhigh w=0.5u l=80u
xc_sense out_sense vss cap_cmim w=18u l=18u

* trim amplifiers
* Two five-transistor OTAs in parallel, NMOS input for the top of the window and PMOS input for
* the bottom. Each output current is zero with rep at out_sense. An input offset only acts
* through the output conductance (about 40 uA/V at the pump's scale), so 10 mV costs about 0.1 %.
xtrim_n_tail trim_n_tail sink_bias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xtrim_n_rep trim_n_mirror rep trim_n_tail vss sg13_lv_nmos w=8u l=0.5u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
xtrim_n_out source_bias out_sense trim_n_tail vss sg13_lv_nmos w=8u l=0.5u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
xtrim_n_load_d trim_n_mirror trim_n_mirror vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xtrim_n_load source_bias trim_n_mirror vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
* PMOS pair in its own well, tied to the tail, for input headroom
xtrim_p_tail trim_p_tail source_bias vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xtrim_p_rep trim_p_mirror rep trim_p_tail trim_p_tail sg13_lv_pmos w=8u l=0.5u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
xtrim_p_out source_bias out_sense trim_p_tail trim_p_tail sg13_lv_pmos w=8u l=0.5u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
xtrim_p_load_d trim_p_mirror trim_p_mirror vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xtrim_p_load source_bias trim_p_mirror vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* bias decoupling
xc_sink_bias sink_bias vss cap_cmim w=26u l=26u
xc_source_bias vdd source_bias cap_cmim w=26u l=26u
xc_ibias ibias vss cap_cmim w=32u l=32u
xc_source_casc_bias vdd source_casc_bias cap_cmim w=32u l=32u

* preset switch, about 200 ohm so vctrl follows vpre while C1 charges through R
xpre_inv_p preset_b preset vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpre_inv_n preset_b preset vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpre_n out preset vpre vss sg13_lv_nmos w=26u l=0.13u ng=4 ad=4.94p as=6.89p pd=27.52u ps=41.12u
xpre_p out preset_b vpre vdd sg13_lv_pmos w=52u l=0.13u ng=8 ad=9.88p as=11.83p pd=55.04u ps=68.64u

.ends cp

# Crossings of the range

The locked corners put ss and sf at 1.08 V and -40 C, and ff and fs at 1.32 V and 85 C. Each
block's shortest bench was also run at the crossings that they leave out, with nominal devices
(no mismatch samples):

| crossing | process | supply | temperature | boost capacitor (cap) |
|---|---|---|---|---|
| ss | ss | 1.08 V | -40 C | wcs, the locked corner itself |
| ff_low | ff | 1.08 V | 85 C | bcs |
| sf_hot | sf | 1.08 V | 85 C | bcs |
| fs_cold | fs | 1.32 V | -40 C | wcs |
| ff_cap_high | ff | 1.32 V | 85 C | wcs, the largest capacitor |
| ss_cap_low | ss | 1.08 V | -40 C | bcs, the smallest capacitor |

signoff's `run` takes only the locked corners, so the crossings are defined in
corners/crossings.toml, which includes signoff/sram16x16.toml, and `make crossings` runs
`signoff sim corners/crossings.toml BENCH --corner C --samples 0` for each bench and crossing, with
the column and the amplifier extracted. A run that fails is logged and the loop goes on.

## Results

Every block works at every crossing, and every row that the benches carry is met. The boost
level stays inside -100 to -200 mV, from -114.2 mV with the small capacitor at ss (column bench)
to -177.0 mV with the large one at ff (control bench), and the access device sees at most 1.494 V
against 1.52 V (write bench). The smallest split at SAE is 211.0 mV at sf hot (column bench), and
the time from the output latch's flip to QLE closing is smallest at fs cold, 326.3 ps (column
bench), against 166 ps before the read was ended by the sense gate. The header's droop at ss
(51.7 mV against the plan's 60 mV) and its off-current at ff and 85 C (392 nA, the transistors and
supply of the locked ff corner, where the stretch row sleep_leakage misses) are unchanged, since
the header is. The saoffset, readstab and wmargin figures are those of the nominal sample only;
their mismatch rows run at the locked corners.

## Control bench loads

The first crossings run of the control bench gave 295 mV of split at SAE at ss, against 234 mV in
the column bench at the same crossing, although both run the control block, the decoder, one
extracted column and an output latch. Cause: the control bench still lumped the other fifteen
columns with the loads of the schematic column (25.5 fF a wordline, 65 to 98 fF a column line),
while the column bench takes them from the extracted column (44 fF a wordline, 35 to 97 fF with
wire). Fix: the control bench takes the column bench's loads, and its rows below are from the
run after the change; its split at ss is then 234.4 mV.

## Runs

The table below was written by tools/crossings_table.py from the logs of `make crossings` on commit
d910c25 (read sense gate, SAI two gates behind SAE, sense gates at half size, replica gate 4 x 2.6
um), extracted column and amplifier, schematic control, decoder, header and output latch.

| bench | crossing | figures | rows |
|---|---|---|---|
| column | ss | split_mv 229.4; tacc_ns 2.649; t_qle_margin_ps 448.1; vneg_mv -132.4; bits_ok 4 | none |
| column | ff_low | split_mv 226.5; tacc_ns 1.679; t_qle_margin_ps 577.4; vneg_mv -122.3; bits_ok 4 | none |
| column | sf_hot | split_mv 211; tacc_ns 2.094; t_qle_margin_ps 646.3; vneg_mv -122.2; bits_ok 4 | none |
| column | fs_cold | split_mv 321.9; tacc_ns 1.328; t_qle_margin_ps 326.3; vneg_mv -166.2; bits_ok 4 | none |
| column | ff_cap_high | split_mv 272.6; tacc_ns 1.179; t_qle_margin_ps 479.5; vneg_mv -171.2; bits_ok 4 | none |
| column | ss_cap_low | split_mv 229.4; tacc_ns 2.649; t_qle_margin_ps 448.1; vneg_mv -114.2; bits_ok 4 | none |
| control | ss | t_sae_ns 1.968; split_mv 232.6; split_back_mv -229.5; bl_swing_mv 258.7; bl_swing_back_mv 263.8; rbl_past_trip_mv 207; t_wl_after_sae_ps 36.47; t_sai_after_sae_ps 157.6; t_qle_ns 0.7035; t_so_after_qle_ps -163.1; t_wl_high_ns 1.648; t_wl_boost_ns 0.8237; bl_at_boost_mv 0.436; vneg_mv -137.2; t_cycle_ns 4.742; seq_ok 1; iso_ok 1; write_ok 1; reg_ok 1; q_ok 1 | none |
| control | ff_low | t_sae_ns 1.257; split_mv 226.9; split_back_mv -226.4; bl_swing_mv 267.8; bl_swing_back_mv 274.3; rbl_past_trip_mv 381.3; t_wl_after_sae_ps 22.85; t_sai_after_sae_ps 95.89; t_qle_ns 0.726; t_so_after_qle_ps -110.2; t_wl_high_ns 1.358; t_wl_boost_ns 0.6624; bl_at_boost_mv 0.06747; vneg_mv -126.3; t_cycle_ns 3.336; seq_ok 1; iso_ok 1; write_ok 1; reg_ok 1; q_ok 1 | none |
| control | sf_hot | t_sae_ns 1.566; split_mv 212.1; split_back_mv -211.3; bl_swing_mv 252.6; bl_swing_back_mv 258.9; rbl_past_trip_mv 388; t_wl_after_sae_ps 33.85; t_sai_after_sae_ps 119.1; t_qle_ns 0.8331; t_so_after_qle_ps -127.2; t_wl_high_ns 1.592; t_wl_boost_ns 0.7824; bl_at_boost_mv 0.3519; vneg_mv -126; t_cycle_ns 4.034; seq_ok 1; iso_ok 1; write_ok 1; reg_ok 1; q_ok 1 | none |
| control | fs_cold | t_sae_ns 0.9955; split_mv 325.2; split_back_mv -321.8; bl_swing_mv 361.1; bl_swing_back_mv 366.5; rbl_past_trip_mv 373.2; t_wl_after_sae_ps 15.57; t_sai_after_sae_ps 79.28; t_qle_ns 0.4433; t_so_after_qle_ps -94.57; t_wl_high_ns 0.9481; t_wl_boost_ns 0.467; bl_at_boost_mv 0.01089; vneg_mv -171.4; t_cycle_ns 2.528; seq_ok 1; iso_ok 1; write_ok 1; reg_ok 1; q_ok 1 | none |
| control | ff_cap_high | t_sae_ns 0.8887; split_mv 273.7; split_back_mv -273.2; bl_swing_mv 328.8; bl_swing_back_mv 336; rbl_past_trip_mv 496.9; t_wl_after_sae_ps 15.36; t_sai_after_sae_ps 67.23; t_qle_ns 0.5788; t_so_after_qle_ps -79.6; t_wl_high_ns 1.028; t_wl_boost_ns 0.4947; bl_at_boost_mv -0.2311; vneg_mv -177; t_cycle_ns 2.438; seq_ok 1; iso_ok 1; write_ok 1; reg_ok 1; q_ok 1 | none |
| control | ss_cap_low | t_sae_ns 1.968; split_mv 232.6; split_back_mv -229.5; bl_swing_mv 258.9; bl_swing_back_mv 263.8; rbl_past_trip_mv 206.9; t_wl_after_sae_ps 36.48; t_sai_after_sae_ps 157.6; t_qle_ns 0.7036; t_so_after_qle_ps -163.1; t_wl_high_ns 1.648; t_wl_boost_ns 0.8237; bl_at_boost_mv 0.4441; vneg_mv -121.3; t_cycle_ns 4.743; seq_ok 1; iso_ok 1; write_ok 1; reg_ok 1; q_ok 1 | none |
| decoder | ss | bits_ok 16; rwl_ok 16; t_wl_ps 365.3; t_rwl_skew_ps -156.4; iso_ok 1; wl_iso_max_mv 5.774 | none |
| decoder | ff_low | bits_ok 16; rwl_ok 16; t_wl_ps 253.1; t_rwl_skew_ps -113.5; iso_ok 1; wl_iso_max_mv 6.673 | none |
| decoder | sf_hot | bits_ok 16; rwl_ok 16; t_wl_ps 302.8; t_rwl_skew_ps -130.4; iso_ok 1; wl_iso_max_mv 6.28 | none |
| decoder | fs_cold | bits_ok 16; rwl_ok 16; t_wl_ps 199.3; t_rwl_skew_ps -85.54; iso_ok 1; wl_iso_max_mv 4.962 | none |
| decoder | ff_cap_high | bits_ok 16; rwl_ok 16; t_wl_ps 191; t_rwl_skew_ps -88.13; iso_ok 1; wl_iso_max_mv 7.243 | none |
| decoder | ss_cap_low | bits_ok 16; rwl_ok 16; t_wl_ps 365.3; t_rwl_skew_ps -156.4; iso_ok 1; wl_iso_max_mv 5.774 | none |
| header | ss | t_ramp_ns 9.396; droop_mv 51.74; r_on_ohm 8.624; ioff_na 0.04966 | none |
| header | ff_low | t_ramp_ns 7.126; droop_mv 46.15; r_on_ohm 7.691; ioff_na 360 | none |
| header | sf_hot | t_ramp_ns 9.252; droop_mv 50.33; r_on_ohm 8.389; ioff_na 171 | none |
| header | fs_cold | t_ramp_ns 4.873; droop_mv 36.73; r_on_ohm 6.122; ioff_na 0.2032 | none |
| header | ff_cap_high | t_ramp_ns 5.362; droop_mv 36.94; r_on_ohm 6.157; ioff_na 391.6 | none |
| header | ss_cap_low | t_ramp_ns 9.396; droop_mv 51.74; r_on_ohm 8.624; ioff_na 0.04966 | none |
| latch | ss | bits_ok 10; tq_ps 267.7 | none |
| latch | ff_low | bits_ok 10; tq_ps 170.6 | none |
| latch | sf_hot | bits_ok 10; tq_ps 208.2 | none |
| latch | fs_cold | bits_ok 10; tq_ps 138.1 | none |
| latch | ff_cap_high | bits_ok 10; tq_ps 121.7 | none |
| latch | ss_cap_low | bits_ok 10; tq_ps 267.7 | none |
| readstab | ss | rnm_mv 248.4 | none |
| readstab | ff_low | rnm_mv 188.1 | none |
| readstab | sf_hot | rnm_mv 230.8 | none |
| readstab | fs_cold | rnm_mv 245.9 | none |
| readstab | ff_cap_high | rnm_mv 201.8 | none |
| readstab | ss_cap_low | rnm_mv 248.4 | none |
| saoffset | ss | offset_mv -2.344; sai_lag_ps 156.3 | none |
| saoffset | ff_low | offset_mv -0.7812; sai_lag_ps 95.26 | none |
| saoffset | sf_hot | offset_mv -2.344; sai_lag_ps 118.4 | none |
| saoffset | fs_cold | offset_mv -0.7812; sai_lag_ps 78.73 | none |
| saoffset | ff_cap_high | offset_mv -0.7812; sai_lag_ps 66.87 | none |
| saoffset | ss_cap_low | offset_mv -2.344; sai_lag_ps 156.3 | none |
| wmargin | ss | flip_level_mv 196.8; boosted_mv -126.5; flip_time_ps 382.5; flip_ok 1; wm_mv 323.3 | none |
| wmargin | ff_low | flip_level_mv 284.8; boosted_mv -117.8; flip_time_ps 189.8; flip_ok 1; wm_mv 402.6 | none |
| wmargin | sf_hot | flip_level_mv 213.2; boosted_mv -116.6; flip_time_ps 296.3; flip_ok 1; wm_mv 329.9 | none |
| wmargin | fs_cold | flip_level_mv 399; boosted_mv -159.9; flip_time_ps 108.7; flip_ok 1; wm_mv 558.9 | none |
| wmargin | ff_cap_high | flip_level_mv 421.9; boosted_mv -164.5; flip_time_ps 97.73; flip_ok 1; wm_mv 586.4 | none |
| wmargin | ss_cap_low | flip_level_mv 196.8; boosted_mv -111.2; flip_time_ps 382.5; flip_ok 1; wm_mv 308 | none |
| write | ss | vneg_mv -136.4 to -135.8; vpg_max_v 1.216 to 1.216; plate_fall_ps 39.35 to 39.35; flipped 1 | boost_level met (-135.83 mV); access_stress met (1.21646 V) |
| write | ff_low | vneg_mv -125.6 to -125.4; vpg_max_v 1.205 to 1.206; plate_fall_ps 28.32 to 28.33; flipped 1 | boost_level met (-125.438 mV); access_stress met (1.20559 V) |
| write | sf_hot | vneg_mv -124.7 to -124.4; vpg_max_v 1.204 to 1.205; plate_fall_ps 33.63 to 33.63; flipped 1 | boost_level met (-124.375 mV); access_stress met (1.20473 V) |
| write | fs_cold | vneg_mv -169.3 to -169.3; vpg_max_v 1.489 to 1.489; plate_fall_ps 22.36 to 22.36; flipped 1 | boost_level met (-169.34 mV); access_stress met (1.48937 V) |
| write | ff_cap_high | vneg_mv -173.7 to -173.6; vpg_max_v 1.494 to 1.494; plate_fall_ps 22.27; flipped 1 | boost_level met (-173.692 mV); access_stress met (1.49371 V) |
| write | ss_cap_low | vneg_mv -120.3 to -119.6; vpg_max_v 1.2 to 1.2; plate_fall_ps 37.76 to 37.76; flipped 1 | boost_level met (-119.623 mV); access_stress met (1.20026 V) |

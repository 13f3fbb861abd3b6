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
level stays inside -100 to -200 mV, from -119.6 mV with the small capacitor at ss to -173.7 mV with
the large one at ff (write bench), and the access device sees at most 1.494 V against 1.52 V. The
smallest margins are the header's droop at ss (51.7 mV against the plan's 60 mV), the
off-current at ff and 85 C (392 nA, the transistors and supply of the locked ff corner, where the
stretch row sleep_leakage misses) and the time from the output latch's flip to QLE closing at fs
cold (166 ps, column bench). The saoffset, readstab and wmargin figures are those of the nominal
sample only; their mismatch rows run at the locked corners.

## Control bench loads

The first crossings run of the control bench gave 295 mV of split at SAE at ss, against 234 mV in
the column bench at the same crossing, although both run the control block, the decoder, one
extracted column and an output latch. Cause: the control bench still lumped the other fifteen
columns with the loads of the schematic column (25.5 fF a wordline, 65 to 98 fF a column line),
while the column bench takes them from the extracted column (44 fF a wordline, 35 to 97 fF with
wire). Fix: the control bench takes the column bench's loads, and its rows below are from the
run after the change; its split at ss is then 234.4 mV.

## Runs

The table below was written by tools/crossings_table.py from the logs of `make crossings` on this
revision (replica gate 4 x 2.6 um), extracted column and amplifier.

| bench | crossing | figures | rows |
|---|---|---|---|
| column | ss | split_mv 233.9; tacc_ns 2.501; t_qle_margin_ps 197.2; vneg_mv -132.2; bits_ok 4 | none |
| column | ff_low | split_mv 247.3; tacc_ns 1.582; t_qle_margin_ps 314.9; vneg_mv -122; bits_ok 4 | none |
| column | sf_hot | split_mv 223.6; tacc_ns 1.973; t_qle_margin_ps 348.6; vneg_mv -120.6; bits_ok 4 | none |
| column | fs_cold | split_mv 329.8; tacc_ns 1.252; t_qle_margin_ps 166.2; vneg_mv -165.9; bits_ok 4 | none |
| column | ff_cap_high | split_mv 303.7; tacc_ns 1.111; t_qle_margin_ps 264.1; vneg_mv -170.8; bits_ok 4 | none |
| column | ss_cap_low | split_mv 233.9; tacc_ns 2.501; t_qle_margin_ps 197.1; vneg_mv -116.7; bits_ok 4 | none |
| control | ss | t_sae_ns 1.8; split_mv 234.4; split_back_mv -234.1; bl_swing_mv 560.2; t_wl_after_sae_ps 261.4; t_sai_before_sae_ps -12.75; t_qle_ns 0.4458; t_so_after_qle_ps -115.5; t_wl_high_ns 1.703; t_wl_boost_ns 1.025; bl_at_boost_mv 0.4517; vneg_mv -137.3; t_cycle_ns 4.49; seq_ok 1; iso_ok 1; write_ok 1; reg_ok 1; q_ok 1 | none |
| control | ff_low | t_sae_ns 1.151; split_mv 243.4; split_back_mv -245.9; bl_swing_mv 569.1; t_wl_after_sae_ps 169.8; t_sai_before_sae_ps -9.13; t_qle_ns 0.4621; t_so_after_qle_ps -103.3; t_wl_high_ns 1.4; t_wl_boost_ns 0.8185; bl_at_boost_mv 0.08236; vneg_mv -126.6; t_cycle_ns 3.171; seq_ok 1; iso_ok 1; write_ok 1; reg_ok 1; q_ok 1 | none |
| control | sf_hot | t_sae_ns 1.432; split_mv 220.6; split_back_mv -222.7; bl_swing_mv 517.7; t_wl_after_sae_ps 215.5; t_sai_before_sae_ps -10.43; t_qle_ns 0.5372; t_so_after_qle_ps -113.9; t_wl_high_ns 1.65; t_wl_boost_ns 0.9646; bl_at_boost_mv 0.3564; vneg_mv -124.9; t_cycle_ns 3.843; seq_ok 1; iso_ok 1; write_ok 1; reg_ok 1; q_ok 1 | none |
| control | fs_cold | t_sae_ns 0.9129; split_mv 328.9; split_back_mv -328.5; bl_swing_mv 787.3; t_wl_after_sae_ps 131.7; t_sai_before_sae_ps -7.43; t_qle_ns 0.2832; t_so_after_qle_ps -83.21; t_wl_high_ns 0.9707; t_wl_boost_ns 0.577; bl_at_boost_mv -0.01227; vneg_mv -170.8; t_cycle_ns 2.392; seq_ok 1; iso_ok 1; write_ok 1; reg_ok 1; q_ok 1 | none |
| control | ff_cap_high | t_sae_ns 0.8143; split_mv 297.5; split_back_mv -301.1; bl_swing_mv 694.9; t_wl_after_sae_ps 120.5; t_sai_before_sae_ps -6.69; t_qle_ns 0.3622; t_so_after_qle_ps -78.19; t_wl_high_ns 1.06; t_wl_boost_ns 0.6091; bl_at_boost_mv -0.1588; vneg_mv -176.6; t_cycle_ns 2.321; seq_ok 1; iso_ok 1; write_ok 1; reg_ok 1; q_ok 1 | none |
| control | ss_cap_low | t_sae_ns 1.8; split_mv 234.4; split_back_mv -234.1; bl_swing_mv 560.3; t_wl_after_sae_ps 261.5; t_sai_before_sae_ps -12.75; t_qle_ns 0.4458; t_so_after_qle_ps -115.5; t_wl_high_ns 1.701; t_wl_boost_ns 1.024; bl_at_boost_mv 0.4049; vneg_mv -121.2; t_cycle_ns 4.49; seq_ok 1; iso_ok 1; write_ok 1; reg_ok 1; q_ok 1 | none |
| decoder | ss | bits_ok 16; rwl_ok 16; t_wl_ps 266; t_rwl_skew_ps -75.83; iso_ok 1; wl_iso_max_mv 4.922 | none |
| decoder | ff_low | bits_ok 16; rwl_ok 16; t_wl_ps 181.4; t_rwl_skew_ps -53.38; iso_ok 1; wl_iso_max_mv 6.084 | none |
| decoder | sf_hot | bits_ok 16; rwl_ok 16; t_wl_ps 218.5; t_rwl_skew_ps -62.1; iso_ok 1; wl_iso_max_mv 5.614 | none |
| decoder | fs_cold | bits_ok 16; rwl_ok 16; t_wl_ps 144.3; t_rwl_skew_ps -40.58; iso_ok 1; wl_iso_max_mv 4.471 | none |
| decoder | ff_cap_high | bits_ok 16; rwl_ok 16; t_wl_ps 134.1; t_rwl_skew_ps -39.21; iso_ok 1; wl_iso_max_mv 6.8 | none |
| decoder | ss_cap_low | bits_ok 16; rwl_ok 16; t_wl_ps 266; t_rwl_skew_ps -75.83; iso_ok 1; wl_iso_max_mv 4.922 | none |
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
| saoffset | ss | offset_mv -7.031 | none |
| saoffset | ff_low | offset_mv -3.906 | none |
| saoffset | sf_hot | offset_mv -5.469 | none |
| saoffset | fs_cold | offset_mv -5.469 | none |
| saoffset | ff_cap_high | offset_mv -3.906 | none |
| saoffset | ss_cap_low | offset_mv -7.031 | none |
| wmargin | ss | flip_level_mv 196.7; boosted_mv -126.8; flip_time_ps 382.5; flip_ok 1; wm_mv 323.6 | none |
| wmargin | ff_low | flip_level_mv 284.6; boosted_mv -117.9; flip_time_ps 189.7; flip_ok 1; wm_mv 402.5 | none |
| wmargin | sf_hot | flip_level_mv 213.1; boosted_mv -116.8; flip_time_ps 296.2; flip_ok 1; wm_mv 329.9 | none |
| wmargin | fs_cold | flip_level_mv 398.9; boosted_mv -160.6; flip_time_ps 108.4; flip_ok 1; wm_mv 559.5 | none |
| wmargin | ff_cap_high | flip_level_mv 421.6; boosted_mv -165.5; flip_time_ps 97.57; flip_ok 1; wm_mv 587.1 | none |
| wmargin | ss_cap_low | flip_level_mv 196.7; boosted_mv -111.7; flip_time_ps 382.5; flip_ok 1; wm_mv 308.5 | none |
| write | ss | vneg_mv -136.4 to -135.8; vpg_max_v 1.216 to 1.216; plate_fall_ps 39.35 to 39.35; flipped 1 | boost_level met (-135.83 mV); access_stress met (1.21646 V) |
| write | ff_low | vneg_mv -125.6 to -125.4; vpg_max_v 1.205 to 1.206; plate_fall_ps 28.32 to 28.33; flipped 1 | boost_level met (-125.438 mV); access_stress met (1.20559 V) |
| write | sf_hot | vneg_mv -124.7 to -124.4; vpg_max_v 1.204 to 1.205; plate_fall_ps 33.63 to 33.63; flipped 1 | boost_level met (-124.375 mV); access_stress met (1.20473 V) |
| write | fs_cold | vneg_mv -169.3 to -169.3; vpg_max_v 1.489 to 1.489; plate_fall_ps 22.36 to 22.36; flipped 1 | boost_level met (-169.34 mV); access_stress met (1.48937 V) |
| write | ff_cap_high | vneg_mv -173.7 to -173.6; vpg_max_v 1.494 to 1.494; plate_fall_ps 22.27; flipped 1 | boost_level met (-173.692 mV); access_stress met (1.49371 V) |
| write | ss_cap_low | vneg_mv -120.3 to -119.6; vpg_max_v 1.2 to 1.2; plate_fall_ps 37.76 to 37.76; flipped 1 | boost_level met (-119.623 mV); access_stress met (1.20026 V) |

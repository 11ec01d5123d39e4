Crossings
=========

Typed out by ``make crossings`` (python3 -m gopeli.crossings) from one run of each case below,
on the extracted core with the bias and gain cells as schematics. A miss is a figure outside a
binding row of the specification or a project row. A figure of a mismatch run is the sigma of
its samples. These runs are outside CI. The headroom listing runs at the crossings in CI, in
signoff/gopeli_schematic.toml.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Vicm
     - Figures
     - Result
   * - thd
     - tt
     - 1.0
     - thd_dbc -103.8, hd2_dbc -183.4, hd3_dbc -103.8, fund_vppd 2
     - met
   * - thd
     - tt
     - 1.8
     - thd_dbc -103.7, hd2_dbc -184.4, hd3_dbc -103.7, fund_vppd 2
     - met
   * - thd
     - ss_cold
     - 1.0
     - thd_dbc -109.7, hd2_dbc -185, hd3_dbc -109.7, fund_vppd 2.008
     - met
   * - thd
     - ss_cold
     - 1.8
     - thd_dbc -110, hd2_dbc -210.3, hd3_dbc -110, fund_vppd 2.008
     - met
   * - thd
     - ss_hot
     - 1.0
     - thd_dbc -96.28, hd2_dbc -179.6, hd3_dbc -96.31, fund_vppd 2.01
     - met
   * - thd
     - ss_hot
     - 1.8
     - thd_dbc -95.28, hd2_dbc -170.2, hd3_dbc -95.32, fund_vppd 2.01
     - met
   * - thd
     - ff_cold
     - 1.0
     - thd_dbc -110, hd2_dbc -179.6, hd3_dbc -110, fund_vppd 1.988
     - met
   * - thd
     - ff_cold
     - 1.8
     - thd_dbc -111.5, hd2_dbc -193.5, hd3_dbc -111.5, fund_vppd 1.988
     - met
   * - noise
     - tt
     - 1.0
     - op_cm_error_mv 2.387, en_10k_nv 9.286, rppd_flicker_nv 1.905
     - met
   * - noise
     - tt
     - 1.8
     - op_cm_error_mv 5.518, en_10k_nv 9.163, rppd_flicker_nv 1.151
     - met
   * - noise
     - ss_cold
     - 1.0
     - op_cm_error_mv 2.018, en_10k_nv 8.35, rppd_flicker_nv 1.913
     - met
   * - noise
     - ss_cold
     - 1.8
     - op_cm_error_mv 7.192, en_10k_nv 8.212, rppd_flicker_nv 1.151
     - met
   * - noise
     - ss_hot
     - 1.0
     - op_cm_error_mv 1.669, en_10k_nv 11.07, rppd_flicker_nv 1.904
     - met
   * - noise
     - ss_hot
     - 1.8
     - op_cm_error_mv 3.077, en_10k_nv 10.97, rppd_flicker_nv 1.169
     - met
   * - noise
     - ff_cold
     - 1.0
     - op_cm_error_mv 4.95, en_10k_nv 7.742, rppd_flicker_nv 1.899
     - met
   * - noise
     - ff_cold
     - 1.8
     - op_cm_error_mv 7.358, en_10k_nv 7.592, rppd_flicker_nv 1.135
     - met
   * - stb
     - tt
     - 1.0
     - op_cm_error_mv 2.387, fc_dm 3.065e+07, ph_dm -107.3, fc_cm 4.669e+06, ph_cm -122.8, tdm_1m_db 27.66, t_cm_lf_db 75.28, pm_dm_deg 72.7, pm_cm_deg 57.19, gbw_mhz 70.14, fc_dm_mhz 30.65, fc_cm_mhz 4.669
     - met
   * - stb
     - tt
     - 1.8
     - op_cm_error_mv 5.518, fc_dm 3.291e+07, ph_dm -106.2, fc_cm 4.716e+06, ph_cm -122, tdm_1m_db 27.73, t_cm_lf_db 75.39, pm_dm_deg 73.77, pm_cm_deg 58.02, gbw_mhz 70.76, fc_dm_mhz 32.91, fc_cm_mhz 4.716
     - met
   * - stb
     - ss_cold
     - 1.0
     - op_cm_error_mv 2.018, fc_dm 4.689e+07, ph_dm -113.1, fc_cm 4.926e+06, ph_cm -112, tdm_1m_db 28.79, t_cm_lf_db 75.09, pm_dm_deg 66.86, pm_cm_deg 68.03, gbw_mhz 79.88, fc_dm_mhz 46.89, fc_cm_mhz 4.926
     - met
   * - stb
     - ss_cold
     - 1.8
     - op_cm_error_mv 7.192, fc_dm 4.999e+07, ph_dm -113.4, fc_cm 4.955e+06, ph_cm -111.5, tdm_1m_db 28.82, t_cm_lf_db 75.09, pm_dm_deg 66.58, pm_cm_deg 68.5, gbw_mhz 80.14, fc_dm_mhz 49.99, fc_cm_mhz 4.955
     - met
   * - stb
     - ss_hot
     - 1.0
     - op_cm_error_mv 1.669, fc_dm 2.208e+07, ph_dm -101.6, fc_cm 3.662e+06, ph_cm -122, tdm_1m_db 24.44, t_cm_lf_db 72.91, pm_dm_deg 78.36, pm_cm_deg 57.98, gbw_mhz 48.41, fc_dm_mhz 22.08, fc_cm_mhz 3.662
     - met
   * - stb
     - ss_hot
     - 1.8
     - op_cm_error_mv 3.077, fc_dm 2.348e+07, ph_dm -100.3, fc_cm 3.68e+06, ph_cm -121.3, tdm_1m_db 24.48, t_cm_lf_db 72.98, pm_dm_deg 79.71, pm_cm_deg 58.68, gbw_mhz 48.65, fc_dm_mhz 23.48, fc_cm_mhz 3.68
     - met
   * - stb
     - ff_cold
     - 1.0
     - op_cm_error_mv 4.95, fc_dm 3.985e+07, ph_dm -113.3, fc_cm 5.92e+06, ph_cm -125.6, tdm_1m_db 30.85, t_cm_lf_db 77.84, pm_dm_deg 66.67, pm_cm_deg 54.38, gbw_mhz 101.3, fc_dm_mhz 39.85, fc_cm_mhz 5.92
     - met
   * - stb
     - ff_cold
     - 1.8
     - op_cm_error_mv 7.358, fc_dm 4.297e+07, ph_dm -112.3, fc_cm 5.989e+06, ph_cm -124.7, tdm_1m_db 30.94, t_cm_lf_db 77.9, pm_dm_deg 67.68, pm_cm_deg 55.27, gbw_mhz 102.3, fc_dm_mhz 42.97, fc_cm_mhz 5.989
     - met
   * - noise
     - tt
     - 1.5
     - op_cm_error_mv 4.2, en_10k_nv 9.089, rppd_flicker_nv 0.02091
     - met
   * - noise
     - ss_hot
     - 1.5
     - op_cm_error_mv 0.8397, en_10k_nv 10.91, rppd_flicker_nv 0.004617
     - met
   * - function
     - ff_hot_low
     - 1.5
     - in_s -2.502e-06, in_c -4.523e-10, out_s -5.003e-06, out_c 4.337e-08, out_cm 1.502, vocm_mean 1.5, gain 2, vocm_error_mv 2.17
     - met
   * - function
     - ss_cold_bcs
     - 1.5
     - in_s -2.486e-06, in_c -2.924e-10, out_s -4.971e-06, out_c 2.804e-08, out_cm 1.504, vocm_mean 1.5, gain 2, vocm_error_mv 4.147
     - met
   * - function
     - ff_cold_wcs
     - 1.5
     - in_s -2.51e-06, in_c -2.706e-10, out_s -5.019e-06, out_c 3.614e-08, out_cm 1.507, vocm_mean 1.5, gain 2, vocm_error_mv 7.185
     - met
   * - stb
     - ff_hot_low
     - 1.5
     - op_cm_error_mv 2.175, fc_dm 2.321e+07, ph_dm -103.4, fc_cm 4.104e+06, ph_cm -127.2, tdm_1m_db 25.66, t_cm_lf_db 74.23, pm_dm_deg 76.57, pm_cm_deg 52.75, gbw_mhz 55.72, fc_dm_mhz 23.21, fc_cm_mhz 4.104
     - met
   * - stb
     - ss_cold_bcs
     - 1.5
     - op_cm_error_mv 4.147, fc_dm 3.733e+07, ph_dm -113.3, fc_cm 5.768e+06, ph_cm -126.1, tdm_1m_db 30.38, t_cm_lf_db 77.61, pm_dm_deg 66.69, pm_cm_deg 53.93, gbw_mhz 95.96, fc_dm_mhz 37.33, fc_cm_mhz 5.768
     - met
   * - stb
     - ff_cold_wcs
     - 1.5
     - op_cm_error_mv 7.182, fc_dm 5.621e+07, ph_dm -115.4, fc_cm 5.129e+06, ph_cm -110.4, tdm_1m_db 29.33, t_cm_lf_db 75.32, pm_dm_deg 64.61, pm_cm_deg 69.61, gbw_mhz 85.06, fc_dm_mhz 56.21, fc_cm_mhz 5.129
     - met
   * - noise
     - ff_hot_low
     - 1.5
     - op_cm_error_mv 2.175, en_10k_nv 10.43, rppd_flicker_nv 0.01126
     - met
   * - noise
     - ss_cold_bcs
     - 1.5
     - op_cm_error_mv 4.147, en_10k_nv 7.658, rppd_flicker_nv 0.02051
     - met
   * - noise
     - ff_cold_wcs
     - 1.5
     - op_cm_error_mv 7.182, en_10k_nv 7.987, rppd_flicker_nv 0.03486
     - met
   * - offset
     - tt
     - 1.0
     - op_cm_error_mv 1.56, vos_mv 0.242
     - met

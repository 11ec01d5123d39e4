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
     - thd_dbc -111.5, hd2_dbc -176.3, hd3_dbc -111.5, fund_vppd 2
     - met
   * - thd
     - tt
     - 1.8
     - thd_dbc -114.1, hd2_dbc -182.4, hd3_dbc -114.1, fund_vppd 2
     - met
   * - thd
     - ss_cold
     - 1.0
     - thd_dbc -116.5, hd2_dbc -180.8, hd3_dbc -116.5, fund_vppd 2.008
     - met
   * - thd
     - ss_cold
     - 1.8
     - thd_dbc -119.1, hd2_dbc -185.9, hd3_dbc -119.1, fund_vppd 2.008
     - met
   * - thd
     - ss_hot
     - 1.0
     - thd_dbc -106.2, hd2_dbc -175.9, hd3_dbc -106.2, fund_vppd 2.01
     - met
   * - thd
     - ss_hot
     - 1.8
     - thd_dbc -107.4, hd2_dbc -184.9, hd3_dbc -107.4, fund_vppd 2.01
     - met
   * - thd
     - ff_cold
     - 1.0
     - thd_dbc -115.6, hd2_dbc -177.8, hd3_dbc -115.7, fund_vppd 1.988
     - met
   * - thd
     - ff_cold
     - 1.8
     - thd_dbc -119.7, hd2_dbc -183.4, hd3_dbc -119.7, fund_vppd 1.988
     - met
   * - noise
     - tt
     - 1.0
     - op_cm_error_mv 2.071, en_10k_nv 9.288, rppd_flicker_nv 1.889
     - met
   * - noise
     - tt
     - 1.8
     - op_cm_error_mv 3.683, en_10k_nv 9.17, rppd_flicker_nv 1.158
     - met
   * - noise
     - ss_cold
     - 1.0
     - op_cm_error_mv 5.194, en_10k_nv 8.346, rppd_flicker_nv 1.887
     - met
   * - noise
     - ss_cold
     - 1.8
     - op_cm_error_mv 4.636, en_10k_nv 8.216, rppd_flicker_nv 1.16
     - met
   * - noise
     - ss_hot
     - 1.0
     - op_cm_error_mv 8.662, en_10k_nv 11.08, rppd_flicker_nv 1.879
     - met
   * - noise
     - ss_hot
     - 1.8
     - op_cm_error_mv 0.2187, en_10k_nv 10.98, rppd_flicker_nv 1.181
     - met
   * - noise
     - ff_cold
     - 1.0
     - op_cm_error_mv 0.6341, en_10k_nv 7.741, rppd_flicker_nv 1.884
     - met
   * - noise
     - ff_cold
     - 1.8
     - op_cm_error_mv 5.168, en_10k_nv 7.596, rppd_flicker_nv 1.143
     - met
   * - stb
     - tt
     - 1.0
     - op_cm_error_mv 2.071, fc_dm 3.211e+07, ph_dm -104, fc_cm 2.9e+06, ph_cm -119.5, tdm_1m_db 28.39, t_cm_lf_db 70.49, pm_dm_deg 76.02, pm_cm_deg 60.49, gbw_mhz 76.31, fc_dm_mhz 32.11, fc_cm_mhz 2.9
     - met
   * - stb
     - tt
     - 1.8
     - op_cm_error_mv 3.678, fc_dm 3.426e+07, ph_dm -102, fc_cm 2.92e+06, ph_cm -119.1, tdm_1m_db 28.46, t_cm_lf_db 70.59, pm_dm_deg 78, pm_cm_deg 60.91, gbw_mhz 76.97, fc_dm_mhz 34.26, fc_cm_mhz 2.92
     - met
   * - stb
     - ss_cold
     - 1.0
     - op_cm_error_mv 5.195, fc_dm 4.936e+07, ph_dm -105.2, fc_cm 2.79e+06, ph_cm -110, tdm_1m_db 29.42, t_cm_lf_db 69.84, pm_dm_deg 74.8, pm_cm_deg 70.04, gbw_mhz 85.89, fc_dm_mhz 49.36, fc_cm_mhz 2.79
     - met
   * - stb
     - ss_cold
     - 1.8
     - op_cm_error_mv 4.636, fc_dm 5.299e+07, ph_dm -104.6, fc_cm 2.79e+06, ph_cm -109.8, tdm_1m_db 29.44, t_cm_lf_db 69.82, pm_dm_deg 75.41, pm_cm_deg 70.18, gbw_mhz 86.12, fc_dm_mhz 52.99, fc_cm_mhz 2.79
     - met
   * - stb
     - ss_hot
     - 1.0
     - op_cm_error_mv 8.66, fc_dm 2.377e+07, ph_dm -98.91, fc_cm 2.35e+06, ph_cm -119.1, tdm_1m_db 25.33, t_cm_lf_db 68.48, pm_dm_deg 81.09, pm_cm_deg 60.89, gbw_mhz 53.63, fc_dm_mhz 23.77, fc_cm_mhz 2.349
     - met
   * - stb
     - ss_hot
     - 1.8
     - op_cm_error_mv 0.2187, fc_dm 2.523e+07, ph_dm -96.97, fc_cm 2.359e+06, ph_cm -118.8, tdm_1m_db 25.39, t_cm_lf_db 68.59, pm_dm_deg 83.03, pm_cm_deg 61.2, gbw_mhz 54.04, fc_dm_mhz 25.23, fc_cm_mhz 2.359
     - met
   * - stb
     - ff_cold
     - 1.0
     - op_cm_error_mv 0.6341, fc_dm 4.127e+07, ph_dm -109.6, fc_cm 3.62e+06, ph_cm -121.8, tdm_1m_db 31.46, t_cm_lf_db 72.72, pm_dm_deg 70.43, pm_cm_deg 58.17, gbw_mhz 108.6, fc_dm_mhz 41.27, fc_cm_mhz 3.62
     - met
   * - stb
     - ff_cold
     - 1.8
     - op_cm_error_mv 5.168, fc_dm 4.407e+07, ph_dm -107.4, fc_cm 3.646e+06, ph_cm -121.4, tdm_1m_db 31.54, t_cm_lf_db 72.78, pm_dm_deg 72.6, pm_cm_deg 58.62, gbw_mhz 109.6, fc_dm_mhz 44.07, fc_cm_mhz 3.646
     - met
   * - noise
     - tt
     - 1.5
     - op_cm_error_mv 1.257, en_10k_nv 9.095, rppd_flicker_nv 0.006704
     - met
   * - noise
     - ss_hot
     - 1.5
     - op_cm_error_mv 4.197, en_10k_nv 10.92, rppd_flicker_nv 0.02106
     - met
   * - function
     - ff_hot_low
     - 1.5
     - in_s -2.502e-06, in_c -4.002e-10, out_s -5.003e-06, out_c 3.524e-08, out_cm 1.498, vocm_mean 1.5, gain 2, vocm_error_mv 1.594
     - met
   * - function
     - ss_cold_bcs
     - 1.5
     - in_s -2.486e-06, in_c -2.628e-10, out_s -4.971e-06, out_c 2.257e-08, out_cm 1.5, vocm_mean 1.5, gain 2, vocm_error_mv 0.2
     - met
   * - function
     - ff_cold_wcs
     - 1.5
     - in_s -2.51e-06, in_c -2.494e-10, out_s -5.019e-06, out_c 2.894e-08, out_cm 1.504, vocm_mean 1.5, gain 2, vocm_error_mv 3.941
     - met
   * - stb
     - ff_hot_low
     - 1.5
     - op_cm_error_mv 1.581, fc_dm 2.442e+07, ph_dm -101.8, fc_cm 2.671e+06, ph_cm -124.4, tdm_1m_db 26.47, t_cm_lf_db 69.72, pm_dm_deg 78.23, pm_cm_deg 55.56, gbw_mhz 61.18, fc_dm_mhz 24.42, fc_cm_mhz 2.671
     - met
   * - stb
     - ss_cold_bcs
     - 1.5
     - op_cm_error_mv 0.1953, fc_dm 4.06e+07, ph_dm -109.2, fc_cm 3.618e+06, ph_cm -122.3, tdm_1m_db 31.09, t_cm_lf_db 72.75, pm_dm_deg 70.85, pm_cm_deg 57.71, gbw_mhz 104.1, fc_dm_mhz 40.6, fc_cm_mhz 3.618
     - met
   * - stb
     - ff_cold_wcs
     - 1.5
     - op_cm_error_mv 3.941, fc_dm 5.635e+07, ph_dm -105, fc_cm 2.793e+06, ph_cm -109, tdm_1m_db 29.86, t_cm_lf_db 69.8, pm_dm_deg 75.03, pm_cm_deg 71.03, gbw_mhz 90.37, fc_dm_mhz 56.35, fc_cm_mhz 2.793
     - met
   * - noise
     - ff_hot_low
     - 1.5
     - op_cm_error_mv 1.584, en_10k_nv 10.44, rppd_flicker_nv 0.008354
     - met
   * - noise
     - ss_cold_bcs
     - 1.5
     - op_cm_error_mv 0.1953, en_10k_nv 7.66, rppd_flicker_nv 0.001151
     - met
   * - noise
     - ff_cold_wcs
     - 1.5
     - op_cm_error_mv 3.941, en_10k_nv 7.991, rppd_flicker_nv 0.0198
     - met
   * - offset
     - tt
     - 1.0
     - op_cm_error_mv 2.23, vos_mv 0.261
     - met

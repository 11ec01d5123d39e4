Crossings
=========

Typed out by ``make crossings`` (python3 -m gopeli.crossings) from one run of each case below,
on the schematic netlists. A miss is a figure outside a binding row of the specification or a
project row. A figure of a mismatch run is the sigma of its samples. These runs are outside CI.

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
     - thd_dbc -103.8, hd2_dbc -239.4, hd3_dbc -103.9, fund_vppd 2
     - met
   * - thd
     - tt
     - 1.8
     - thd_dbc -103.8, hd2_dbc -236.3, hd3_dbc -103.8, fund_vppd 2
     - met
   * - thd
     - ss_cold
     - 1.0
     - thd_dbc -109.8, hd2_dbc -242.1, hd3_dbc -109.8, fund_vppd 2.008
     - met
   * - thd
     - ss_cold
     - 1.8
     - thd_dbc -110.1, hd2_dbc -243.9, hd3_dbc -110.1, fund_vppd 2.008
     - met
   * - thd
     - ss_hot
     - 1.0
     - thd_dbc -96.38, hd2_dbc -236.3, hd3_dbc -96.41, fund_vppd 2.01
     - met
   * - thd
     - ss_hot
     - 1.8
     - thd_dbc -95.39, hd2_dbc -245.9, hd3_dbc -95.43, fund_vppd 2.01
     - met
   * - thd
     - ff_cold
     - 1.0
     - thd_dbc -110, hd2_dbc -235.8, hd3_dbc -110, fund_vppd 1.988
     - met
   * - thd
     - ff_cold
     - 1.8
     - thd_dbc -111.6, hd2_dbc -240.2, hd3_dbc -111.6, fund_vppd 1.988
     - met
   * - noise
     - tt
     - 1.0
     - op_cm_error_mv 2.2, en_10k_nv 9.409, rppd_flicker_nv 1.904
     - met
   * - noise
     - tt
     - 1.8
     - op_cm_error_mv 5.085, en_10k_nv 9.288, rppd_flicker_nv 1.153
     - met
   * - noise
     - ss_cold
     - 1.0
     - op_cm_error_mv 1.849, en_10k_nv 8.453, rppd_flicker_nv 1.912
     - met
   * - noise
     - ss_cold
     - 1.8
     - op_cm_error_mv 6.587, en_10k_nv 8.317, rppd_flicker_nv 1.153
     - met
   * - noise
     - ss_hot
     - 1.0
     - op_cm_error_mv 1.543, en_10k_nv 11.22, rppd_flicker_nv 1.905
     - met
   * - noise
     - ss_hot
     - 1.8
     - op_cm_error_mv 2.845, en_10k_nv 11.12, rppd_flicker_nv 1.169
     - met
   * - noise
     - ff_cold
     - 1.0
     - op_cm_error_mv 4.554, en_10k_nv 7.848, rppd_flicker_nv 1.898
     - met
   * - noise
     - ff_cold
     - 1.8
     - op_cm_error_mv 6.77, en_10k_nv 7.701, rppd_flicker_nv 1.138
     - met
   * - stb
     - tt
     - 1.0
     - op_cm_error_mv 2.2, fc_dm 2.652e+07, ph_dm -106.8, fc_cm 5.239e+06, ph_cm -120, tdm_1m_db 27.71, t_cm_lf_db 76, pm_dm_deg 73.17, pm_cm_deg 60.02, gbw_mhz 70.56, fc_dm_mhz 26.52, fc_cm_mhz 5.239
     - met
   * - stb
     - tt
     - 1.8
     - op_cm_error_mv 5.085, fc_dm 2.802e+07, ph_dm -105.2, fc_cm 5.312e+06, ph_cm -119.2, tdm_1m_db 27.79, t_cm_lf_db 76.1, pm_dm_deg 74.82, pm_cm_deg 60.84, gbw_mhz 71.19, fc_dm_mhz 28.02, fc_cm_mhz 5.312
     - met
   * - stb
     - ss_cold
     - 1.0
     - op_cm_error_mv 1.849, fc_dm 3.744e+07, ph_dm -105.3, fc_cm 5.781e+06, ph_cm -108.4, tdm_1m_db 28.84, t_cm_lf_db 75.87, pm_dm_deg 74.72, pm_cm_deg 71.64, gbw_mhz 80.34, fc_dm_mhz 37.44, fc_cm_mhz 5.78
     - met
   * - stb
     - ss_cold
     - 1.8
     - op_cm_error_mv 6.587, fc_dm 3.941e+07, ph_dm -104.3, fc_cm 5.835e+06, ph_cm -107.9, tdm_1m_db 28.87, t_cm_lf_db 75.86, pm_dm_deg 75.73, pm_cm_deg 72.08, gbw_mhz 80.61, fc_dm_mhz 39.41, fc_cm_mhz 5.835
     - met
   * - stb
     - ss_hot
     - 1.0
     - op_cm_error_mv 1.543, fc_dm 2e+07, ph_dm -102.8, fc_cm 4.082e+06, ph_cm -118.8, tdm_1m_db 24.5, t_cm_lf_db 73.61, pm_dm_deg 77.25, pm_cm_deg 61.21, gbw_mhz 48.74, fc_dm_mhz 20, fc_cm_mhz 4.082
     - met
   * - stb
     - ss_hot
     - 1.8
     - op_cm_error_mv 2.845, fc_dm 2.099e+07, ph_dm -101.1, fc_cm 4.113e+06, ph_cm -118.1, tdm_1m_db 24.54, t_cm_lf_db 73.67, pm_dm_deg 78.88, pm_cm_deg 61.93, gbw_mhz 48.98, fc_dm_mhz 20.99, fc_cm_mhz 4.113
     - met
   * - stb
     - ff_cold
     - 1.0
     - op_cm_error_mv 4.554, fc_dm 3.328e+07, ph_dm -111.4, fc_cm 6.657e+06, ph_cm -123.5, tdm_1m_db 30.9, t_cm_lf_db 78.57, pm_dm_deg 68.61, pm_cm_deg 56.49, gbw_mhz 101.8, fc_dm_mhz 33.28, fc_cm_mhz 6.657
     - met
   * - stb
     - ff_cold
     - 1.8
     - op_cm_error_mv 6.77, fc_dm 3.525e+07, ph_dm -109.6, fc_cm 6.763e+06, ph_cm -122.7, tdm_1m_db 30.99, t_cm_lf_db 78.63, pm_dm_deg 70.4, pm_cm_deg 57.35, gbw_mhz 102.9, fc_dm_mhz 35.25, fc_cm_mhz 6.763
     - met
   * - noise
     - tt
     - 1.5
     - op_cm_error_mv 3.87, en_10k_nv 9.216, rppd_flicker_nv 0.01937
     - met
   * - noise
     - ss_hot
     - 1.5
     - op_cm_error_mv 0.7763, en_10k_nv 11.05, rppd_flicker_nv 0.004288
     - met
   * - function
     - ff_hot_low
     - 1.5
     - in_s -2.502e-06, in_c -4.488e-10, out_s -5.003e-06, out_c 4.026e-08, out_cm 1.502, vocm_mean 1.5, gain 2, vocm_error_mv 2.009
     - met
   * - function
     - ss_cold_bcs
     - 1.5
     - in_s -2.486e-06, in_c -2.9e-10, out_s -4.971e-06, out_c 2.563e-08, out_cm 1.504, vocm_mean 1.5, gain 2, vocm_error_mv 3.827
     - met
   * - function
     - ff_cold_wcs
     - 1.5
     - in_s -2.51e-06, in_c -2.689e-10, out_s -5.019e-06, out_c 3.26e-08, out_cm 1.507, vocm_mean 1.5, gain 2, vocm_error_mv 6.559
     - met
   * - stb
     - ff_hot_low
     - 1.5
     - op_cm_error_mv 2.013, fc_dm 2.077e+07, ph_dm -105, fc_cm 4.532e+06, ph_cm -124.9, tdm_1m_db 25.71, t_cm_lf_db 74.91, pm_dm_deg 75.05, pm_cm_deg 55.08, gbw_mhz 56.06, fc_dm_mhz 20.77, fc_cm_mhz 4.532
     - met
   * - stb
     - ss_cold_bcs
     - 1.5
     - op_cm_error_mv 3.827, fc_dm 3.212e+07, ph_dm -111.8, fc_cm 6.464e+06, ph_cm -123.6, tdm_1m_db 30.43, t_cm_lf_db 78.33, pm_dm_deg 68.22, pm_cm_deg 56.37, gbw_mhz 96.55, fc_dm_mhz 32.12, fc_cm_mhz 6.464
     - met
   * - stb
     - ff_cold_wcs
     - 1.5
     - op_cm_error_mv 6.559, fc_dm 4.251e+07, ph_dm -103.6, fc_cm 6.099e+06, ph_cm -107.2, tdm_1m_db 29.38, t_cm_lf_db 76.11, pm_dm_deg 76.38, pm_cm_deg 72.82, gbw_mhz 85.5, fc_dm_mhz 42.51, fc_cm_mhz 6.099
     - met
   * - noise
     - ff_hot_low
     - 1.5
     - op_cm_error_mv 2.013, en_10k_nv 10.57, rppd_flicker_nv 0.01047
     - met
   * - noise
     - ss_cold_bcs
     - 1.5
     - op_cm_error_mv 3.827, en_10k_nv 7.771, rppd_flicker_nv 0.01901
     - met
   * - noise
     - ff_cold_wcs
     - 1.5
     - op_cm_error_mv 6.559, en_10k_nv 8.09, rppd_flicker_nv 0.032
     - met
   * - offset
     - tt
     - 1.0
     - op_cm_error_mv 3.3, vos_mv 0.881
     - met

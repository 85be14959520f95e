* array rig: the array behind kit pin drivers, its supply impedances and DOUT loads

.include ../spice/efuse_array.spice

* supplies
r_vdd vdd_source vdd 0.5
x_decap vdd 0 cparasitic C=20p
r_fsource fsource_set fsource 1
v_amm_fsource fsource fsource_pin 0

* pins through kit buffers
x_drive_a_0 a_0 pin_a_0 vdd 0 sg13g2_buf_2
x_drive_a_1 a_1 pin_a_1 vdd 0 sg13g2_buf_2
x_drive_a_2 a_2 pin_a_2 vdd 0 sg13g2_buf_2
x_drive_din din pin_din vdd 0 sg13g2_buf_2
x_drive_pgm pgm pin_pgm vdd 0 sg13g2_buf_2
x_drive_margin margin pin_margin vdd 0 sg13g2_buf_2
x_drive_rwl rwl pin_rwl vdd 0 sg13g2_buf_2
x_drive_strobe strobe pin_strobe vdd 0 sg13g2_buf_2

* macro
xdut vdd 0 fsource_pin a_0 a_1 a_2 din pgm margin rwl strobe dout_0 dout_1 dout_2 dout_3 dout_4 dout_5 dout_6 dout_7
+ ft_0 ft_1 ft_2 ft_3 ft_4 ft_5 ft_6 ft_7 fc_0 fc_1 fc_2 fc_3 fc_4 fc_5 fc_6 fc_7 efuse_array

* dout loads
x_load_0 load_0 dout_0 vdd 0 sg13g2_inv_1
x_load_1 load_1 dout_1 vdd 0 sg13g2_inv_1
x_load_2 load_2 dout_2 vdd 0 sg13g2_inv_1
x_load_3 load_3 dout_3 vdd 0 sg13g2_inv_1
x_load_4 load_4 dout_4 vdd 0 sg13g2_inv_1
x_load_5 load_5 dout_5 vdd 0 sg13g2_inv_1
x_load_6 load_6 dout_6 vdd 0 sg13g2_inv_1
x_load_7 load_7 dout_7 vdd 0 sg13g2_inv_1

* delays of the window generator
compose photon_vdd values 1.8 1.62 1.98
compose photon_temp values 25 125 (-40)
compose photon_d_open_ps values 112.305 165.637 73.509
compose photon_d_close_ps values 111.787 170.44 71.481
compose photon_settings values 2 2 2

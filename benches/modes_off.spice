* power-down and gain hold released
vpwrdn pwrdn_s 0 0
vgain_hold gain_hold_s 0 0

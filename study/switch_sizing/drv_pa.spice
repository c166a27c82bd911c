../../spice/drv_pa.spice
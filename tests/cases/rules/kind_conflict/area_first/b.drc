act_d_value = drc_rules['Act_d'].to_f
act_d_l = activ_drw.width(act_d_value.um, euclidian)

act_d_value = drc_rules['Act_d'].to_f
act_d_l = activ_drw.with_area(nil, act_d_value.um2)
act_d_l.output('Act.d', "Act.d : Min. Activ area: #{act_d_value} um2")

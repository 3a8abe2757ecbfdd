if TABLES.include?('gate')
  # gate derivations
  cont_sq = cont_drw.not(gatpoly_drw)

  gat_a_value = drc_rules['Gat_a'].to_f
  gat_a_l = gatpoly_drw.width(gat_a_value.um, euclidian)
  gat_a_l.output('Gat.a', "Gat.a : Min. GatPoly width: #{gat_a_value} um")

  gat_b_value = drc_rules['Gat_b'].to_f
  gat_b_l = gatpoly_drw.space(gat_b_value.um, euclidian)
  gat_b_l.output('Gat.b',
                 "Gat.b : Min. GatPoly space or notch: #{gat_b_value} um")

  cnt_a_value = drc_rules['Cnt_a'].to_f
  cnt_a_l = cont_sq.without_bbox_width(cnt_a_value.um)
  cnt_a_l.output('Cnt.a', "Cnt.a : Min. and max. Cont width: #{cnt_a_value} um")

  cnt_c_value = drc_rules['Cnt_c'].to_f
  cnt_c_l = cont_sq.enclosed(activ_drw, cnt_c_value.um, euclidian)
  cnt_c_l.output('Cnt.c', "Cnt.c : Min. Activ enclosure of Cont: #{cnt_c_value} um")
end

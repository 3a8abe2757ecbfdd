gat_b_value = drc_rules['Gat_b'].to_f
gat_b_l = gatpoly_drw.separation(activ_drw.enclosing(gatpoly_drw.sized(gat_b_value.um), 0.01.um), gat_b_value.um)
gat_b_l.output('Gat.b', "Gat.b : Min. GatPoly distance to grown Activ: #{gat_b_value} um")

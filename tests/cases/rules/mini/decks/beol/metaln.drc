mets_lay = [metal2_drw]
mets_lay.each_with_index do |met_lay, index|
  met_no = index + 2
  mn_a_value = drc_rules['Mn_a'].to_f
  mn_a_l = met_lay.width(mn_a_value.um, euclidian)
  mn_a_l.output("M#{met_no}.a", "M#{met_no}.a: Min. Metal#{met_no} width: #{mn_a_value} um")
end

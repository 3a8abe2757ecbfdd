activ_drw = get_polygons(101, 0)
gatpoly_drw = get_polygons(105, 0)
cont_drw = get_polygons(106, 0)
metal1_drw = get_polygons(108, 0)
metal1_pin = get_polygons(108, 2)
metal1_text = labels(108, 25)
metal2_drw = get_polygons(110, 0)
prboundary_drw = get_polygons(189, 0)

-> do
    GatPoly.drc(space(euclidian) < 0.2.um)
end.().output("Gat.b", "Min. GatPoly space = 0.20")

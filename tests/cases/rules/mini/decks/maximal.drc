Activ = source.polygons("101/0")
GatPoly = source.polygons("105/0")
Cont = source.polygons("106/0")
Cont_Act = Cont.ext_and(Activ)

-> do
    Cont_Act.ext_separation(GatPoly, 0.1.um)
end.().output("Cnt.f", "Min. Cont on Activ space to GatPoly = 0.10")
-> do
    Activ_Act_d.dup
end.().output("Act.d", "Min. Activ area (µm²) = 0.1225")
-> do
    Cont.ext_not(Activ)
end.().output("Cnt.g", "Cont must be within Activ")

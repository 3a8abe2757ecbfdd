-> do
    Cont_Act.ext_separation(GatPoly, 0.1.um)
end.().output("Cnt.f", "Min. Cont on Activ space to GatPoly = 0.10"
-> do
    Activ_Act_d.dup
end.().output("Act.d", "Min. Activ area (µm²) = 0.1225")

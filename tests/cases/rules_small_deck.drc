# Hand-written test input: a few output statements in the form of the kit's maximal deck.
-> do
    Metal1.ext_space(0.18.um)
end.().output("M1.b", "Min. Metal1 space or notch = 0.17")
-> do
    Via1.ext_enclosed(Metal2, 0.005.um)
end.().output("M2.c", "Min. Metal2 enclosure of Via1 = 0.005")
end.().output("M2.c1", "Min. Metal2 endcap enclosure of Via1 (rule M2.c can be applied.) = 0.05")
end.().output("M2.d", "Min. Metal2 area (µm²) = 0.144")
    ].each { |result| result.output("Gat.c", "Min. GatPoly extension over Activ (end cap) = 0.18") }
end.().output("Cnt.h", "Cont must be covered with Metal1")
end.().output("Slt.e.M1", "No slits required on pads")

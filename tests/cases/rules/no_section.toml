# Cnt.f without the section of the layout rules
["Cnt.f"]
value = 0.11
about = "Cont on Activ space to GatPoly"

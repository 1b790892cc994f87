# Cnt.f written as text with its unit
["Cnt.f"]
section = "5.14"
value = "0.11 um"
about = "Cont on Activ space to GatPoly"

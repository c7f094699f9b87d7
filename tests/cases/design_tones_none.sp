Two-tone case: no tone_dbm
.param tone_emf = 0.01
.end

Two-tone case: tone_dbm set twice
.param tone_dbm = -32
.param tone_dbm = -26
.end

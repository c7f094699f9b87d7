Two-tone case: tone_dbm garbled
.param tone_dbm = -32dBm
.end

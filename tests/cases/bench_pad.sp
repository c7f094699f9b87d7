* Known answer of the sparam bench: a differential pad of 50 ohm in each
* line with 100 ohm across the inputs. Differentially the input sees 100
* ohm beside 200, so Sdd11 = -0.2, Sdd21 = Sdd12 = 0.4, Sdd22 = 0.2 and
* mu = 3. The probe carries 1 mA, so id_m1_ma reads 1.
rseriesp rfp outp 50
rseriesn rfn outn 50
racross rfp rfn 100
iprobe 0 probe dc 1m
vprobep probe 0 0

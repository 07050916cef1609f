[table1_passive]
l1 = 7.34e-6
l2 = 7.34e-6
r1 = 6.0
r2 = 6.0
k = 0.217
c1 = 18.7e-12
c2 = 7.5e-12
c3 = 1e-12

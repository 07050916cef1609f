[table1_passive
l1 = 7.34e-6 l2 = 

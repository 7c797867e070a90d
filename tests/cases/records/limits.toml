kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "csa_pm_0pf"
figure = "pm.csa_0pf_deg"
min = 55

[[spec]]
name = "threshold_trimmed"
figure = "thr.err_fc"
max = 0.5

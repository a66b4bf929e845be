# limits file without the mutex_overlap row
[[spec]]
name = "mutex_tau"
figure = "mutex.tau_ps"
max = 40

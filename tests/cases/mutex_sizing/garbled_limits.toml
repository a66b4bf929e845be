# limits file with an unclosed table header
[[spec
name = "mutex_overlap"
max = 10

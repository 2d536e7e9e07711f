# a row of the limits without a name
[[spec]]
figure = "levels.min_step_na"
min = 40

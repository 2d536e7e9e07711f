# a row of the limits whose min is not a number
[[spec]]
name = "min_step"
figure = "levels.min_step_na"
min = 4O

[[spec]]
name = "fine_step"
figure = "delay.fine_step_ps"
max = 15
unit = "ps"
about = "Largest step, extracted layout"

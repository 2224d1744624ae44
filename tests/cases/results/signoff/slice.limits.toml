kind = "models"

[[spec]]
name = "bit_errors"
figure = "lane.bit_errors"
max = 0
about = "Bit errors through the lane (transistors)"

[[spec]]
name = "margin"
figure = "train.margin_ui"
min = 0.15
unit = "UI"
about = "Read margin (model)"

[[spec]]
name = "offset"
figure = "slicer.offset_mv"
min = -20
max = 20
unit = "mV"
samples = 20
statistic = "3sigma"
about = "Slicer offset (transistors)"

[[spec]]
name = "flow_drc"
figure = "flow.route_drc_violations"
max = 0
about = "Routing violations"

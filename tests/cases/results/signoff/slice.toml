include = "signoff/slice.limits.toml"

[[spec]]
name = "time"
figure = "train.training_time_us"
max = 200
unit = "us"
stretch = true
about = "Training time (model)"

# Block grid that asks nine access tracks of every pin, more than a small cell can give
[metal2]
x_pitch = 0.48
x_offset = 0.24
y_pitch = 0.42
y_offset = 0.0
pin_tracks = 9

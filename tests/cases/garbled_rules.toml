# A rule table cut off in the middle of a table header.

[row]
site = "jv_7t"
tracks = 7
track_pitch = 0.34
height = 2.38
site_width = 0.46

[tracks.horizontal
pitch = 0.34
offset =

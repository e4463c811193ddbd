# template with a unit on the pitch
set slice(pitch) 5.04um
set slice(site) 0.480

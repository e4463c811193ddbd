# template that sets the pitch twice
set slice(pitch) 5.040
set slice(site) 0.480
set slice(pitch) 5.460

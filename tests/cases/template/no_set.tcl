# template line without set
set slice(pitch) 5.040
slice(site) 0.480

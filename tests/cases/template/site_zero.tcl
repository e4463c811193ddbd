# template with a zero site
set slice(pitch) 5.040
set slice(site) 0.000

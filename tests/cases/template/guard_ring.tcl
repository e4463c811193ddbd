# template with an unknown guard style
set slice(pitch) 5.040
set slice(guard) ringguard

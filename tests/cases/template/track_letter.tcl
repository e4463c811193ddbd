# template with a letter in a pin track
set slice(pitch) 5.040
set slice(pin_tracks) {0.420 0.84O 1.260}

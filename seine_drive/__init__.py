"""seine-drive measurements and production trim."""

Design notes
============

Each note records a design failure met while building PAPSD2, its cause and its fix.

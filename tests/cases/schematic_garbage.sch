this is not an xschem file

* header stand-in

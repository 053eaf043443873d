namespace eval pespiral::pimodel {}

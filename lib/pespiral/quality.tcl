namespace eval pespiral::quality {}

namespace eval pespiral::corners {}

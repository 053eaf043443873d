namespace eval pespiral::parasitics {}

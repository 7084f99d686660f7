# sheet

From {{run}}.

{{rows}}

{{verdict}}

{{cpu}}
